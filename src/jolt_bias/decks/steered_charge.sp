Charge that one steered TAC unit moves onto its cascode line when it is switched on
* ==============================================================================
* steered_charge.sp    Steered cascode gate charge on a test capacitor
* ==============================================================================

{{libraries}}

* ------------------------------------------------------------------------------
* Cascode line and gate line replicas
* ------------------------------------------------------------------------------

VDD   vdd   0    dc {{vdd}}
VOUT  out   0    dc 1.0
IBT   pct   0    dc {{bias}}
{{diode}}
CTEST pct   0    {{ctest}}
IREF  pg    0    dc {{unit}}
XMR   rs    pg   vdd  vdd  sg13_hv_pmos {{unit_size}}
XMRC  pg    pct  rs   vdd  sg13_hv_pmos {{cascode_size}}

* ------------------------------------------------------------------------------
* Steered unit, its gate switches and the wiring of its gate nets, switched on
* at 1 us
* ------------------------------------------------------------------------------

XMT   ts    pg   vdd  vdd  sg13_hv_pmos {{unit_size}}
XMTA  out   ca   ts   vdd  sg13_hv_pmos {{cascode_size}}
XMTB  0     cb   ts   vdd  sg13_hv_pmos {{cascode_size}}
XSAP  ca    enb  pct  vdd  sg13_hv_pmos {{switch_size}}
XSAV  ca    en   vdd  vdd  sg13_hv_pmos {{switch_vdd_size}}
XSBP  cb    en   pct  vdd  sg13_hv_pmos {{switch_size}}
XSBV  cb    enb  vdd  vdd  sg13_hv_pmos {{switch_vdd_size}}
CWA   ca    0    {{wire}}
CWB   cb    0    {{wire}}
VEN   en    0    pwl(0 0 1u 0 1.01u {{vdd}})
VENB  enb   0    pwl(0 {{vdd}} 1u {{vdd}} 1.01u 0)

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=12

foreach t {{temperatures}}
  option temp=$t
  tran 1n 1.5u
  echo @row t_c=$t
  meas tran v_before find v(pct) at=0.99u
  meas tran v_peak max v(pct) from=1u to=1.5u
  let q_c = {{ctest}} * (v_peak - v_before)
  let v_line = v_before
  print q_c v_line
end

quit
.endc

.end
