* bench_block.spice    Small two-leg block for the bench reader tests

.subckt other VDD VSS OUT1
XMX OUT1 VDD VSS VSS sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends

.SUBCKT blk VDD VSS
+ OUT1 OUT2
XQ1_1 A A VSS VSS npn13G2 Nx=1
XQ1_2 A A VSS VSS npn13G2 Nx=1
XQ2_1 C C VSS VSS npn13G2
+ Nx=1
XMI1 PGP D VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
* a PMOS with its gate on D is no injector
XMP9 PGP D VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=1
XMI2 PC D VSS VSS sg13_hv_nmos
+ w=1u
+ l=4u ng=1 m=1
XL1 OUT1 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XL2 OUT2 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
.ends blk
