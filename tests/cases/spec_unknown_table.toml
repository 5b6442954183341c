# =============================================================================
# spec_unknown_table.toml   a table name the reader does not know
# =============================================================================

[[corners]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
