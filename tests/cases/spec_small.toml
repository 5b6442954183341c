# =============================================================================
# spec_small.toml   smallest readable limits file, one corner and one row
# =============================================================================

kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[spec]]
name   = "idd_pd"
figure = "supply.idd_pd_ua"
max    = 1.0
