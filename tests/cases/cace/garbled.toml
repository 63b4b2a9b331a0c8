# ==============================================================================
# garbled.toml    Limits file that is not TOML
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt
vdd     = 3.3
