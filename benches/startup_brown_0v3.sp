dvbe_bias start-up, supply dip to 0.3 V and back
* ==============================================================================
* startup_brown_0v3.sp    Supply dip from the operating point
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc

VDD   vdd   0  pwl(0 {vdd_start} {ramp} {vdd} {t_fall} {vdd} {t_low} {v_low} {t_rise} {v_low} {t_valid} {vdd})
BLEG  vleg  0  v=min(v(vdd), 1.0)

.include options.inc

.include startup_brown_0v3.ctl

.control
quit
.endc

.end
