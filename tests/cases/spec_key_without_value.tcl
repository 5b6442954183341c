# =============================================================================
# spec_key_without_value.tcl   default targets with core_ua left empty
# =============================================================================

set spec {
    detector_pf      10.0
    peak_ua          484.0

    core_ua
    i1_ua            22.0
    mirror_rest_ua   3.5
    p2_ua            8.0
    follower_ua      4.0

    unit_wl          8.0
    unit_l           1.0
    input_units      16
    bits             6
}
