# =============================================================================
# orcalu.tcl   package loader of the Orcalu sizing tool
# =============================================================================

namespace eval orcalu {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

foreach part {kit spec sizes netlist pool sim dcpath extract} {
    source [file join $orcalu::home $part.tcl]
}

package provide orcalu 0.1
