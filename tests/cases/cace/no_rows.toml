# ==============================================================================
# no_rows.toml    Corners without any [[spec]] row
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
