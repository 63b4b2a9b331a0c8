sg13_hv MOS diode Vgs and gm/ID against current and temperature
* ==============================================================================
* mos_op.sp    Diode-connected sg13_hv_nmos and sg13_hv_pmos
* ==============================================================================

{{libraries}}

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------

VDD  vdd  0    dc 3.3

IN   0    dn   dc 1u
XMN  dn   dn   0    0    sg13_hv_nmos w={{w_um}}u l={{l_um}}u ng=1 m=1

IP   dp   0    dc 1u
XMP  dp   dp   vdd  vdd  sg13_hv_pmos w={{w_um}}u l={{l_um}}u ng=1 m=1

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=12

foreach t {{temperatures}}
  option temp=$t
  foreach i {{currents}}
    alter IN dc=$i
    alter IP dc=$i
    op
    echo @row t_c=$t i_a=$i
    let nmos_vgs   = v(dn)
    let nmos_gm_id = @n.xmn.nsg13_hv_nmos[gm] / @n.xmn.nsg13_hv_nmos[ids]
    let pmos_vgs   = v(vdd) - v(dp)
    let pmos_gm_id = @n.xmp.nsg13_hv_pmos[gm] / @n.xmp.nsg13_hv_pmos[ids]
    print nmos_vgs nmos_gm_id pmos_vgs pmos_gm_id
  end
end

quit
.endc

.end
