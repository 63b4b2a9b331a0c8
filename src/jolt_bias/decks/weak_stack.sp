Weak start-up current, a stack of long sg13_hv_nmos mirrored onto the detector node
* ==============================================================================
* weak_stack.sp    Weak current into a held detector node
* ==============================================================================

{{libraries}}

* ------------------------------------------------------------------------------
* Stack under test
* ------------------------------------------------------------------------------

VDD  vdd  0    dc 3.3
VD   d    0    dc {{v_detector}}
{{stack}}
{{mirror}}

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=12

foreach t {{temperatures}}
  option temp=$t
  foreach v {{supplies}}
    alter VDD dc=$v
    op
    echo @row t_c=$t vdd_v=$v
    let weak_a = i(VD)
    print weak_a
  end
end

quit
.endc

.end
