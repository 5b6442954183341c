# =============================================================================
# orcalu.tcl   package loader of the Orcalu sizing tool
# =============================================================================

namespace eval orcalu {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

# The text of a file, or the failure given when it cannot be read.
proc orcalu::text {path failure} {
    if {![file readable $path]} {
        error $failure
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

foreach part {kit spec sizes netlist pool sim post dcpath stress grid tables lookup} {
    source [file join $orcalu::home $part.tcl]
}

package provide orcalu 0.1
