# ==============================================================================
# empty_tool.yaml    Parameter whose tool mapping is empty
# ==============================================================================

name: small
paths:
  root: ..
default_conditions:
  corner:
    enumerate: [tt]
parameters:
  area:
    spec:
      area:
        maximum:
          value: 40000
    tool: {}
