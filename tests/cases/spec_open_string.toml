# =============================================================================
# spec_open_string.toml   a string without its closing quote
# =============================================================================

[[corner]]
name    = "tt
process = "tt"
vdd     = 1.80
temp    = 27
