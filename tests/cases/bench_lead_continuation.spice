+ VDD VSS OUT1
.subckt blk VDD VSS OUT1
.ends
