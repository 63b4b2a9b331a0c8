dvbe_bias start-up, release from the zero state with the supply on
* ==============================================================================
* startup_zero.sp    Gate lines held at VDD for the operating point
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc

VDD   vdd   0  {vdd}
BLEG  vleg  0  v=min(v(vdd), 1.0)

* the operating point is solved with these nodes held, then they are released
.ic v(xdut.pgp)={vdd} v(xdut.pc)={vdd} v(xdut.pg)={vdd}

.include options.inc

.control
set num_threads=1
set filetype=ascii
tran 20n 12.2u
write startup_zero.raw
quit
.endc

.end
