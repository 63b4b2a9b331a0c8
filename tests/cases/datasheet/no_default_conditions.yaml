# ==============================================================================
# no_default_conditions.yaml    Datasheet without default conditions
# ==============================================================================

name: small
paths:
  root: ..
parameters:
  area:
    spec:
      area:
        maximum:
          value: 40000
    tool: magic_area
