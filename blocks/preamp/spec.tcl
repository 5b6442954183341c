# =============================================================================
# spec.tcl   default specification of the charge preamplifier
# =============================================================================

# Design targets of the first-cut sizing, which works at tt.  The rows and
# corners that the block must meet are in signoff/preamp.limits.toml, and
# the range of each key is in size.tcl.  input_units and bits are fixed by
# the drawn mirror.
set spec {
    detector_pf      10.0
    peak_ua          484.0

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
