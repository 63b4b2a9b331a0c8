# ==============================================================================
# spec_unknown_section.toml    Section that no block reads
# ==============================================================================

[block]
name   = "dvbe_bias"
kit    = "ihp-sg13g2"
limits = "signoff/dvbe_bias.limits.toml"

[supply]
vdd_nom = 3.3
vdd_min = 3.0
vdd_max = 3.6

[temperature]
min = -40
nom = 27
max = 85

[ptat]
branch_current_ua = 0.5
hbt_ratio         = 8
q1_units          = 8
delta_vbe_sigma   = 0.02
forcing_area_um2  = 300

[legs]
count          = 1
units          = 3
tac_units      = 4
current_ua     = 2.0
compliance_min = 0.3
compliance_max = 2.5
mismatch_sigma = 0.005

[startup]
weak_current_na = 50
trip_margin     = 3.0

[ldo]
vout = 1.2

# ------------------------------------------------------------------------------
# CTAT generator and zero-TC mix
# ------------------------------------------------------------------------------

[ctat]
q3_units   = 4
current_ua = 1.1

[mix]
centre_ua = 1.98
passes    = 4
