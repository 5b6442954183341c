# =============================================================================
# benches.tcl   fields of the preamplifier's bench templates
# =============================================================================

namespace eval preamp::benches {
    variable names {zin gain supply}
}

proc preamp::benches::code_lines {code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines [format "alter vg%d dc = %s" $bit \
            [expr {($code >> $bit) & 1 ? {$vhigh} : 0}]]
    }
    return $lines
}

# The gate sources take the corner's supply from the first operating point,
# because a control script cannot read a .param.
proc preamp::benches::gain_fields {} {
    set lines {op "let vh = v(vdd)" {set vhigh = "$&vh"}}
    for {set code 0} {$code < 64} {incr code} {
        lappend lines {*}[code_lines $code] "ac lin 1 100k 100k" \
            "let gain_code$code = mag(i(vout))" "print gain_code$code"
    }
    set output {}
    foreach code {16 63} {
        lappend output {*}[code_lines $code]
        foreach level {0.6 1.2} {
            set name [format "gain_code%d_out%03d" $code [expr {round($level * 100)}]]
            lappend output "alter vout dc = $level" "ac lin 1 100k 100k" \
                "let $name = mag(i(vout))" "print $name"
        }
        lappend output "alter vout dc = 0.9"
    }
    return [dict create CODES [join $lines \n] OUTPUT [join $output \n]]
}

# The detector model of a bench follows the specification that the sizes
# were made from.
proc preamp::benches::fields {name spec} {
    if {![dict exists $spec detector_pf]} {
        error "bench $name: the sizes hold no detector_pf; run `orcalu size preamp` again"
    }
    set detector [dict create DETECTOR_PF [format %g [dict get $spec detector_pf]]]
    switch -- $name {
        gain    { return [dict merge [gain_fields] $detector] }
        supply  { return $detector }
        default { return {} }
    }
}
