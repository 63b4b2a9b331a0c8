npn13G2 dVbe of unit arrays at equal branch current
* ==============================================================================
* npn13g2_dvbe.sp    dVbe of 1:8 and 8:64 npn13G2 unit arrays
* ==============================================================================

{{libraries}}

* ------------------------------------------------------------------------------
* Eight diode-connected units
* ------------------------------------------------------------------------------

.subckt unit8 c e s
XQ1  c  c  e  s  npn13G2 Nx=1
XQ2  c  c  e  s  npn13G2 Nx=1
XQ3  c  c  e  s  npn13G2 Nx=1
XQ4  c  c  e  s  npn13G2 Nx=1
XQ5  c  c  e  s  npn13G2 Nx=1
XQ6  c  c  e  s  npn13G2 Nx=1
XQ7  c  c  e  s  npn13G2 Nx=1
XQ8  c  c  e  s  npn13G2 Nx=1
.ends unit8

* ------------------------------------------------------------------------------
* Arrays of 1, 8 and 64 units
* ------------------------------------------------------------------------------

* The 8-unit array is shared by both pairs because every branch carries the
* same current, so its Vbe is the large side of 1:8 and the small side of 8:64.
I1    0    u1   dc {{branch_current}}
XQ1   u1   u1   0  0  npn13G2 Nx=1

I8    0    u8   dc {{branch_current}}
XA1   u8   0    0  unit8

I64   0    u64  dc {{branch_current}}
XB1   u64  0    0  unit8
XB2   u64  0    0  unit8
XB3   u64  0    0  unit8
XB4   u64  0    0  unit8
XB5   u64  0    0  unit8
XB6   u64  0    0  unit8
XB7   u64  0    0  unit8
XB8   u64  0    0  unit8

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
  print v(u1) v(u8) v(u64)
end

quit
.endc

.end
