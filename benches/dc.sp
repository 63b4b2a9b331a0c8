dvbe_bias dc operating points, every output held at 1.0 V, TAC leg at each code
* ==============================================================================
* dc.sp    Leg, TAC and supply currents, HBT Vce, detector
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc
.include options.inc

VDD   vdd   0  {vdd}
VLEG  vleg  0  1.0

* The first operating point is at code 3, the code of every other bench. Where
* the block has a TAC leg (tac_codes, written with the block's instance), the
* code inputs then follow VDD with gain 0 (low) or 1 (high).
.control
set num_threads=1
set filetype=ascii
op
write dc.raw

if tac_codes
  alter etac_code0 gain=0
  alter etac_code1 gain=0
  op
  write dc_code0.raw

  alter etac_code0 gain=1
  op
  write dc_code1.raw

  alter etac_code0 gain=0
  alter etac_code1 gain=1
  op
  write dc_code2.raw
end
quit
.endc

.end
