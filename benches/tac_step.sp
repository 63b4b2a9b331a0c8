dvbe_bias TAC code steps 0 to 3 and 3 to 0, every output held at 1.0 V
* ==============================================================================
* tac_step.sp    Leg currents while the TAC code changes
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc

VDD        vdd        0  {vdd}
VLEG       vleg       0  1.0

* Both code inputs have 10 ns edges at 2 us and 10 us, and each step gets 8 us.
VTAC_CODE0 tac_code0  0  pwl(0 0 2u 0 2.01u {vdd} 10u {vdd} 10.01u 0)
VTAC_CODE1 tac_code1  0  pwl(0 0 2u 0 2.01u {vdd} 10u {vdd} 10.01u 0)

.include options.inc

.include tac_step.ctl

.control
quit
.endc

.end
