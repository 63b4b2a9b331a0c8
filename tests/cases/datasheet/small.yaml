# ==============================================================================
# small.yaml    Datasheet with one parameter of each kind
# ==============================================================================

name: small
paths:
  root: ..
  schematic: xschem
  templates: xschem/testbenches
default_conditions:
  corner:
    enumerate: [tt, slow_cold, fast_hot]
  temperature:
    enumerate: [-40, 27, 85]
parameters:
  leg_current_min:
    spec:
      leg_min_ua:
        minimum:
          value: 1.7
    tool:
      ngspice:
        template: tb_dc.sch
        variables: [leg_min_ua, leg_max_ua]
    conditions:
      corner:
        enumerate: [tt, slow_cold, fast_hot]
      temperature:
        enumerate: [-40, 27, 85]
  leg_current_tt:
    spec:
      leg_max_ua:
        maximum:
          value: 2.3
    tool:
      ngspice:
        template: tb_dc.sch
        variables: [leg_min_ua, leg_max_ua]
    conditions:
      corner:
        enumerate: [tt]
  leg_current_spread:
    spec:
      leg_mean_ua_minus_3sigma:
        minimum:
          value: 1.7
      leg_mean_ua_plus_3sigma:
        maximum:
          value: 2.3
    tool:
      ngspice:
        template: tb_mismatch.sch
        variables: [leg_delta_pct, leg_mean_ua]
        collate: iterations
        script: sample_statistics.py
        script_variables: [leg_mean_ua_minus_3sigma, leg_mean_ua_plus_3sigma]
    conditions:
      corner:
        enumerate: [slow_cold, fast_hot]
      iterations:
        minimum: 1
        maximum: 100
        step: linear
        stepsize: 1
  area:
    spec:
      area:
        maximum:
          value: 40000
    tool: magic_area
