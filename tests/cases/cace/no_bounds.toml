# ==============================================================================
# no_bounds.toml    Limits row without min and max
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "leg_current_min"
figure = "dc.leg_min_ua"
unit   = "uA"
