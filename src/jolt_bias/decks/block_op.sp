Block operating point over temperature, every leg held at 1.0 V
* ==============================================================================
* block_op.sp    Leg, copy, sense and supply currents of a sized block
* ==============================================================================

{{libraries}}
.include {{netlist}}

VDD   vdd   0  dc {{vdd}}
VLEG  vleg  0  dc 1.0

{{options}}
{{dut}}

.control
set num_threads=1
set numdgt=12

foreach t {{temperatures}}
  option temp=$t
  op
  echo @row t_c=$t
  let leg_a  = i(vout1)
  let idd_a  = -i(vdd)
  let ptat_a = abs(@n.xdut.{{ptat_copy}}.nsg13_hv_pmos[ids])
  let ctat_a = abs(@n.xdut.{{ctat_copy}}.nsg13_hv_pmos[ids])
  let sense_a = abs(@n.xdut.{{sense_unit}}.nsg13_hv_pmos[ids])
  let unit_a = abs(@n.xdut.{{leg_unit}}.nsg13_hv_pmos[ids])
  print leg_a idd_a ptat_a ctat_a sense_a unit_a
end

quit
.endc

.end
