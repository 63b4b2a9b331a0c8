* bench_tac_block.spice    Small block with two legs and a TAC leg

.subckt tac VDD VSS OUT2 OUT1 TAC_OUT TAC_CODE0 TAC_CODE1
XQ1 A A VSS VSS npn13G2 Nx=1
XMI1 PGP D VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XL1 OUT1 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XL2 OUT2 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XT0 TAC_OUT PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XIC0 C0B TAC_CODE0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XIC1 C1B TAC_CODE1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
.ends tac

.subckt half VDD VSS OUT1 TAC_OUT
XQ1 A A VSS VSS npn13G2 Nx=1
XL1 OUT1 PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XT0 TAC_OUT PGP VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
.ends half
