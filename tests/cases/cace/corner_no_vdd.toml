# ==============================================================================
# corner_no_vdd.toml    Corner without a supply
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[spec]]
name   = "leg_current_min"
figure = "dc.leg_min_ua"
min    = 1.7
unit   = "uA"
