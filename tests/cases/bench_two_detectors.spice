* bench_two_detectors.spice    Small block with both start-up detectors

.subckt two VDD VSS OUT1
XQ1_1 A A VSS VSS npn13G2 Nx=1
XMI1 PGP D VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XMI3 PG D2 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
* extraction may put the grounded end on the drain side
XMI4 VSS D2 PC VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
* the inverter that drives D2 is gated by S2
XIS2N D2 S2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XL1 OUT1 PG VDD VDD sg13_hv_pmos w=6u l=6u ng=1 m=1
.ends two
