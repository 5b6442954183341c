# =============================================================================
# spec_extra_word.tcl   default targets with a unit after detector_pf
# =============================================================================

set spec {
    detector_pf      10.0 pF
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
