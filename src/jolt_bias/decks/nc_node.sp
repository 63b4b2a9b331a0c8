Cascode gate NC charged by its bias copies from VSS
* ==============================================================================
* nc_node.sp    Time for NC to reach its operating voltage
* ==============================================================================

{{libraries}}

* ------------------------------------------------------------------------------
* Bias copies into the NC diode on its HBT unit, the cascode gates on NC with
* their channel ends held where they sit in operation, and NC's wiring
* ------------------------------------------------------------------------------

VDD   vdd   0    dc {{vdd}}
IBIAS vdd   nc   dc {{bias}}
XNB   nc    nc   q4   0    sg13_hv_nmos {{diode_size}}
XQ4   q4    q4   0    0    npn13G2 Nx=1
VCD   cd    0    dc {{drain_v}}
VCS   cs    0    dc {{source_v}}
{{cascodes}}
CNW   nc    0    {{wire}}
.ic v(nc)=0 v(q4)=0

* ------------------------------------------------------------------------------
* Release
* ------------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=12
option temp={{temperature}}
tran 5n {{stop}}
echo @row t_c={{temperature}}
meas tran v_final find v(nc) at={{stop}}
meas tran t_half when v(nc)={{half_v}} cross=1
let c_nc = {{bias}} * t_half / {{half_v}}
let target = 0.9 * v_final
meas tran t_rise when v(nc)=$&target cross=1
print t_rise v_final c_nc
quit
.endc

.end
