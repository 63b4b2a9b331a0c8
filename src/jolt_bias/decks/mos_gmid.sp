sg13_hv MOS gm/ID against current density at a fixed drain-source voltage
* ==============================================================================
* mos_gmid.sp    gm/ID of sg13_hv_nmos and sg13_hv_pmos at fixed Vds
* ==============================================================================

{{libraries}}

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------

VDD  vdd  0    dc 3.3
VRN  rn   0    dc {{vds_v}}
VRP  vdd  rp   dc {{vds_v}}

* The drain current is forced and a gate servo holds the drain at its
* reference, so every point sits at an exact current and a fixed Vds. The servo
* output is bounded to 0 V to 10 V of gate drive because an unbounded one lets
* Newton settle at a false point with megavolts on the gate.
IN   0    dn   dc 1u
BN   gn   0    v = 5 + 5 * tanh(1e5 * (v(dn) - v(rn)))
XMN  dn   gn   0    0    sg13_hv_nmos w={{w_um}}u l={{l_um}}u ng=1 m=1

IP   dp   0    dc 1u
BP   gp   0    v = v(vdd) - 5 - 5 * tanh(1e5 * (v(rp) - v(dp)))
XMP  dp   gp   vdd  vdd  sg13_hv_pmos w={{w_um}}u l={{l_um}}u ng=1 m=1

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=12

* The default reltol leaves the model's drain current up to 0.2 % away from
* the forced current, so the tolerance is tightened.
option reltol=1e-5

foreach t {{temperatures}}
  option temp=$t
  foreach j {{densities}}
    let drain = $j * {{w_um}}
    alter IN dc=$&drain
    alter IP dc=$&drain
    op
    echo @row t_c=$t id_per_w=$j
    let nmos_id    = @n.xmn.nsg13_hv_nmos[ide]
    let nmos_vgs   = v(gn)
    let nmos_vds   = v(dn)
    let nmos_gm    = @n.xmn.nsg13_hv_nmos[gm]
    let nmos_gds   = @n.xmn.nsg13_hv_nmos[gds]
    let nmos_vdsat = @n.xmn.nsg13_hv_nmos[vdss]
    let pmos_id    = @n.xmp.nsg13_hv_pmos[ide]
    let pmos_vgs   = v(vdd) - v(gp)
    let pmos_vds   = v(vdd) - v(dp)
    let pmos_gm    = @n.xmp.nsg13_hv_pmos[gm]
    let pmos_gds   = @n.xmp.nsg13_hv_pmos[gds]
    let pmos_vdsat = @n.xmp.nsg13_hv_pmos[vdss]
    print nmos_id nmos_vgs nmos_vds nmos_gm nmos_gds nmos_vdsat
    print pmos_id pmos_vgs pmos_vds pmos_gm pmos_gds pmos_vdsat
  end
end

quit
.endc

.end
