* bench_no_ends.spice    Block whose .ends line is lost

.subckt blk VDD VSS OUT1
XQ1 A A VSS VSS npn13G2 Nx=1
