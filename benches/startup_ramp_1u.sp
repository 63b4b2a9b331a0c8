dvbe_bias start-up, supply ramp from zero in 1 us
* ==============================================================================
* startup_ramp_1u.sp    Every node starts at zero with the supply
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc

VDD   vdd   0  pwl(0 {vdd_start} {ramp} {vdd} {t_fall} {vdd} {t_low} {v_low} {t_rise} {v_low} {t_valid} {vdd})
BLEG  vleg  0  v=min(v(vdd), 1.0)

.include options.inc

.include startup_ramp_1u.ctl

.control
quit
.endc

.end
