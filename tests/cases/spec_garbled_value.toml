# =============================================================================
# spec_garbled_value.toml   number with a letter O for a zero
# =============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[spec]]
name = "zin_1mhz"
max  = 2O0
