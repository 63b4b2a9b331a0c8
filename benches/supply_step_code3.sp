dvbe_bias supply steps of 100 mV at TAC code 3, every output held at 2.5 V
* ==============================================================================
* supply_step_code3.sp    Output currents while the supply steps, TAC code 3
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc

* The code inputs follow the supply (code 3) from the instance lines, and
* supply_step_code0.ctl sets them to VSS.

* The supply steps by 100 mV with 100 ns edges at 2 us and back at 7 us, each
* step held 5 us. The step goes up from the typical 3.3 V and from the low end
* of the range, and down from the high end, toward the middle of the range.
.param vstep = {vdd > 3.35 ? -0.1 : 0.1}
VDD        vdd        0  pwl(0 {vdd} 2u {vdd} 2.1u {vdd + vstep} 7u {vdd + vstep} 7.1u {vdd})
VLEG       vleg       0  2.5

.include options.inc

.include supply_step_code3.ctl

.control
quit
.endc

.end
