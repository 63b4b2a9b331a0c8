# ==============================================================================
# unprinted_result.yaml    Spec on a result that the testbench does not print
# ==============================================================================

name: small
paths:
  root: ..
default_conditions:
  corner:
    enumerate: [tt]
parameters:
  leg_current_min:
    spec:
      leg_spread_ua:
        maximum:
          value: 0.1
    tool:
      ngspice:
        template: tb_dc.sch
        variables: [leg_min_ua, leg_max_ua]
