# ==============================================================================
# unknown_tool.yaml    Parameter of a tool that neither engine runs
# ==============================================================================

name: small
paths:
  root: ..
default_conditions:
  corner:
    enumerate: [tt]
parameters:
  antenna:
    spec:
      antenna_violations:
        maximum:
          value: 0
    tool:
      magic_antenna_check: {}
