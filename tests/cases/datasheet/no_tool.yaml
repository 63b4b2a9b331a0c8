# ==============================================================================
# no_tool.yaml    Parameter without a tool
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
