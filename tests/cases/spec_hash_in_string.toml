# =============================================================================
# spec_hash_in_string.toml   quoted string holding a hash sign
# =============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[spec]]
name  = "gain_code16"
about = "current gain at code #16"
