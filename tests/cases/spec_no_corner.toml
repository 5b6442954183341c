# =============================================================================
# spec_no_corner.toml   rows without any corner
# =============================================================================

kind = "analog"

[[spec]]
name = "idd_pd"
max  = 1.0
