# =============================================================================
# spec.tcl   default specification of the charge preamplifier
# =============================================================================

# Rows, limits and corners are read from the locked limits file.  The
# values below are design targets that the sizing holds inside those limits.
set spec {
    limits           signoff/preamp.limits.toml

    detector_pf      10.0
    peak_ua          484.0
    zin_target_ohm   150.0

    core_ua          1.6
    i1_ua            22.0
    mirror_rest_ua   3.5
    p2_ua            8.0
    follower_ua      4.0

    unit_wl          8.0
    unit_l           1.0
    input_units      16
    bits             6
}
