npn13G2 unit Vbe against current and temperature
* ==============================================================================
* npn13g2_vbe.sp    Vbe of one diode-connected npn13G2 unit
* ==============================================================================

{{libraries}}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

IB   0  a  dc 1u
XQ1  a  a  0  0  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=12

foreach t {{temperatures}}
  option temp=$t
  foreach i {{currents}}
    alter IB dc=$i
    op
    echo @row t_c=$t i_a=$i
    print v(a)
  end
end

quit
.endc

.end
