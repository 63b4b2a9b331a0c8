Block operating point with the bias of every MOS device, every leg held at 1.0 V
* ==============================================================================
* block_devices.sp    Device currents, conductances and voltages
* ==============================================================================

{{libraries}}
.include {{netlist}}

VDD   vdd   0  dc {{vdd}}
VLEG  vleg  0  dc 1.0
{{dut}}

{{options}}

.control
set num_threads=1
set numdgt=12
option temp={{temperature}}
op
echo @row t_c={{temperature}}
let leg_a = i(vout1)
let idd_a = -i(vdd)
print leg_a idd_a
{{prints}}
quit
.endc

.end
