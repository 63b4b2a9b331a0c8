rppd resistance of one strip against temperature
* ==============================================================================
* rppd_r.sp    Resistance of one rppd strip
* ==============================================================================

{{libraries}}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

* A small bias keeps the field across the strip near that of the bias core.
VR   p  0  dc 0.1
XR1  p  0  0  rppd w={{w_um}}u l={{l_um}}u m=1 b=0

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=12

foreach t {{temperatures}}
  option temp=$t
  op
  echo @row t_c=$t
  let r_ohm = v(p) / (-i(VR))
  print r_ohm
end

quit
.endc

.end
