# =============================================================================
# sizes_good.tcl   one device of every kind, smallest grid step
# =============================================================================

set sizes {
    n1       {kind nfet w 0.005 l 0.005 nf 1}
    p1       {kind pfet w 2.0 l 1.0 nf 4}
    r1       {kind res w 0.35 l 10 count 1}
    c1       {kind cap w 2 l 2}
}
