# ==============================================================================
# spec_edges.toml    Every bounded value at or just inside its limit
# ==============================================================================

[block]
name   = "dvbe_bias"
kit    = "ihp-sg13g2"
limits = "signoff/dvbe_bias.limits.toml"

[supply]
vdd_nom = 3.3
vdd_min = 3.3
vdd_max = 3.3

[temperature]
min = 27
nom = 27
max = 27

[ptat]
branch_current_ua = 0.5
hbt_ratio         = 2
q1_units          = 1
delta_vbe_sigma   = 0.999
forcing_area_um2  = 0.01

[legs]
count          = 1
units          = 3
tac_units      = 4
current_ua     = 2.0
compliance_min = 0
compliance_max = 3.29
mismatch_sigma = 0.999

[startup]
weak_current_na = 166
trip_margin     = 3.0

# ------------------------------------------------------------------------------
# CTAT generator and zero-TC mix
# ------------------------------------------------------------------------------

[ctat]
q3_units   = 4
current_ua = 1.1

[mix]
centre_ua = 1.98
passes    = 4
