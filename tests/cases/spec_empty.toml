# ==============================================================================
# spec_empty.toml    No section at all
# ==============================================================================
