* bench_injector_block.spice    Small block whose injectors conduct, for the replica check

.subckt injblk VDD VSS OUT1
XMPD D D VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=1
XMND1 D D N1 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMND2 N1 N1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMI1 PGP D VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XMPL PGP PGP VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMPA A PGP VDD VDD sg13_hv_pmos w=1u l=8u ng=1 m=1
XQ1 A A VSS VSS npn13G2 Nx=1
XMPO OUT1 PGP VDD VDD sg13_hv_pmos w=1u l=8u ng=1 m=1
XMPD2 D2 D2 VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
XMND3 D2 D2 N2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMND4 N2 N2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMI3 PG D2 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMPG PG PG VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
.ends
