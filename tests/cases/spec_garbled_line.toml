# =============================================================================
# spec_garbled_line.toml   a key without its equals sign
# =============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd       1.80
temp    = 27
