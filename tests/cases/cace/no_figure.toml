# ==============================================================================
# no_figure.toml    Limits row without a figure
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name = "leg_current_min"
min  = 1.7
unit = "uA"
