# ==============================================================================
# garbled.yaml    Datasheet that is not YAML
# ==============================================================================

name: small
parameters: {leg_current_min: [tool
