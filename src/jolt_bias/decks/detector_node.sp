Detector node charged by the mirrored weak current from VSS
* ==============================================================================
* detector_node.sp    Time for D to reach the injector threshold
* ==============================================================================

{{libraries}}

* ------------------------------------------------------------------------------
* Weak branch, detector node with its sink units, inverter, wiring, injectors
* with their drains at VDD and its capacitor to VDD
* ------------------------------------------------------------------------------

VDD   vdd   0    dc {{vdd}}
VINJ  injd  0    dc {{vdd}}
{{stack}}
{{mirror}}
VWM   dm    d    dc 0
{{detector}}
{{injectors}}
{{kick}}
.ic v(d)=0

* ------------------------------------------------------------------------------
* Release
* ------------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=12
option temp={{temperature}}
tran 5n {{stop}}
echo @row t_c={{temperature}}
meas tran t_cross when i(vinj)={{threshold}} cross=1
meas tran v_cross find v(d) at=t_cross
meas tran i_mean avg i(vwm) from=0 to=t_cross
let q_c = i_mean * t_cross
print t_cross v_cross i_mean q_c
quit
.endc

.end
