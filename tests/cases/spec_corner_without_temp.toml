# =============================================================================
# spec_corner_without_temp.toml   corner that lacks its temperature
# =============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
