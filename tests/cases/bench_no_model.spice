* bench_no_model.spice    Instance line that names no model

.subckt blk VDD VSS OUT1
XQ1 A
.ends
