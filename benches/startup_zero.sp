dvbe_bias start-up, release from the zero state with the supply on
* ==============================================================================
* startup_zero.sp    Gate lines held at VDD for the operating point
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc

VDD   vdd   0  pwl(0 {vdd_start} {ramp} {vdd} {t_fall} {vdd} {t_low} {v_low} {t_rise} {v_low} {t_valid} {vdd})
BLEG  vleg  0  v=min(v(vdd), 1.0)

.include options.inc

.include startup_zero.ctl

.control
quit
.endc

.end
