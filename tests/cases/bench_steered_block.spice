* bench_steered_block.spice    Small block with two legs and two steered TAC units

.subckt steer VDD VSS OUT1 OUT2 TAC_OUT TAC_CODE0 TAC_CODE1
XQ1 A A VSS VSS npn13G2 Nx=1
XL1 OUT1 PG VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XL2 OUT2 PG VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XMT_0 T_0_S PG VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XMT_0C TAC_OUT PC T_0_S VDD sg13_hv_pmos w=6u l=1u ng=1 m=1
* a PMOS gated by VDD is a switch, not a cascode
XMT_0S VSS VDD T_0_S VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XMT_1 T_1_S PG VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
XMT_1A TAC_OUT CA1 T_1_S VDD sg13_hv_pmos w=6u l=1u ng=1 m=1
XMT_1B VSS CB1 T_1_S VDD sg13_hv_pmos w=6u l=1u ng=1 m=1
XMT_2 T_2_S PG VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
* extraction may swap drain and source
XMT_2A T_2_S CA2 TAC_OUT VDD sg13_hv_pmos w=6u l=1u ng=1 m=1
XMT_2B T_2_S CB2 VSS VDD sg13_hv_pmos w=6u l=1u ng=1 m=1
XIC0 C0B TAC_CODE0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XIC1 C1B TAC_CODE1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
.ends steer
