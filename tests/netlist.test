# =============================================================================
# netlist.test   preamplifier netlist, sizes reader and bench templates
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set runs    [file join $root build tests netlist]
set view    [file join $root views preamp preamp.spice]
set sizes   [file join $root build preamp sizes.tcl]
set pins    {vdd vss in out pd g0 g1 g2 g3 g4 g5}
file mkdir $runs

source [file join $root blocks preamp netlist.tcl]
source [file join $root blocks preamp benches.tcl]

proc slurp {path} {
    if {[catch {open $path} channel]} {
        error "cannot open $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc case {name} {
    return [file join $::cases $name]
}

# -----------------------------------------------------------------------------
# Netlist checks
# -----------------------------------------------------------------------------

# Cards with continuation lines joined, comments dropped, in lower case and
# with spaces around '=' removed.
proc cards {text} {
    set cards {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "continuation line without a card"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return [lmap card $cards {regsub -all {\s*=\s*} $card =}]
}

proc subckt {text cell} {
    set inside 0
    set body {}
    foreach card [cards $text] {
        if {!$inside && [lindex $card 0] eq ".subckt" && [lindex $card 1] eq $cell} {
            set inside 1
            set pins [lrange $card 2 end]
            continue
        }
        if {$inside && [lindex $card 0] eq ".ends"} {
            return [list $pins $body]
        }
        if {$inside} {
            lappend body $card
        }
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    error "no subcircuit $cell"
}

proc check_pins {text cell pins} {
    set found [lindex [subckt $text $cell] 0]
    if {$found ne $pins} {
        error "subcircuit $cell has pins '$found', not '$pins'"
    }
    return $found
}

# The 16 input units and the 1+2+4+8+16+32 units of the output groups, each
# its own pfet of the same size.
proc check_units {text} {
    set expected {}
    for {set unit 0} {$unit < 16} {incr unit} {
        lappend expected xmd$unit
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
            lappend expected xmg${bit}_$unit
        }
    }

    set found {}
    set size ""
    foreach card [lindex [subckt $text preamp] 1] {
        set name [lindex $card 0]
        if {![regexp {^x(md\d+|mg\d+_\d+)$} $name]} {
            continue
        }
        if {$name in $found} {
            error "mirror unit $name appears twice"
        }
        lappend found $name
        set device [lrange $card 5 end]
        if {[lindex $device 0] ne "sky130_fd_pr__pfet_01v8"} {
            error "mirror unit $name is a [lindex $device 0]"
        }
        if {$size eq ""} {
            set size $device
        } elseif {$device ne $size} {
            error "mirror unit $name is '$device', not '$size'"
        }
    }
    set missing [lmap name $expected {expr {$name in $found ? [continue] : $name}}]
    set extra [lmap name $found {expr {$name in $expected ? [continue] : $name}}]
    if {[llength $missing] || [llength $extra]} {
        error "[llength $found] mirror units, not [llength $expected] (missing '$missing', extra '$extra')"
    }
    return [llength $found]
}

# Instances of the file's own subcircuits and of kit devices only.
proc check_multipliers {text} {
    set cards [cards $text]
    set own [lmap card $cards {expr {[lindex $card 0] eq ".subckt" ? [lindex $card 1] : [continue]}}]
    set checked 0
    set carriers {}
    foreach card $cards {
        if {[string index $card 0] ne "x"} {
            continue
        }
        set cell [lindex [lmap word $card {expr {[string first = $word] < 0 ? $word : [continue]}}] end]
        if {$cell ni $own && ![string match sky130_fd_pr__* $cell]} {
            continue
        }
        incr checked
        if {[lsearch -regexp $card {^(m|mult)=}] >= 0} {
            lappend carriers [lindex $card 0]
        }
    }
    if {[llength $carriers]} {
        error "instances with m= or mult=: $carriers"
    }
    return $checked
}

proc body {text} {
    set start [string first \n\n $text]
    if {$start < 0} {
        error "netlist has no blank line after its banner"
    }
    return [string range $text [expr {$start + 2}] end]
}

proc fresh {sizes} {
    return "[preamp::schematic $sizes]\n"
}

# One unit card of the committed netlist edited by a regsub.
proc edited {pattern replacement} {
    set text [slurp $::view]
    if {![regsub -line -- $pattern $text $replacement text]} {
        error "edit '$pattern' does not apply"
    }
    return $text
}

# Sizes are made by `orcalu size preamp` when the build holds none.
if {![file exists $sizes]} {
    exec [info nameofexecutable] [file join $root bin orcalu] size preamp
}

# -----------------------------------------------------------------------------
# Committed netlist
# -----------------------------------------------------------------------------

test netlist-1.1 {the netlist holds exactly 79 mirror units} -body {
    check_units [slurp $view]
} -result 79

test netlist-1.2 {no instance carries m= or mult=} -body {
    expr {[check_multipliers [slurp $view]] > 79}
} -result 1

test netlist-1.3 {the pins of preamp are in order} -body {
    check_pins [slurp $view] preamp $pins
} -result $pins

test netlist-1.4 {a netlist written from the sizes equals the committed body} -body {
    expr {[fresh [dict get [orcalu::sizes::read $sizes] sizes]] eq [body [slurp $view]]}
} -result 1

test netlist-1.5 {the committed benches equal their filled templates} -body {
    set differ {}
    foreach bench $preamp::benches::names {
        set built [orcalu::sizes::read $sizes]
        set text [orcalu::netlist::bench \
            [file join $root blocks preamp benches [preamp::benches::template $bench].sp] \
            [preamp::benches::fields $bench [dict get $built spec] [dict get $built sizes]]]
        set lines [split [slurp [file join $root views preamp benches $bench.spice]] \n]
        # title, then the two lines of the banner
        set committed [join [lreplace $lines 1 2] \n]
        if {$committed ne $text} {
            lappend differ $bench
        }
    }
    set differ
} -result {}

test netlist-1.6 {bench fields from sizes without a specification fail} -body {
    preamp::benches::fields gain {}
} -returnCodes error -result {bench gain: the sizes hold no detector_pf; run `orcalu size preamp` again}

test netlist-1.7 {the detector of the bench fields is the specification's} -body {
    list [dict get [preamp::benches::fields supply {detector_pf 22.5}] DETECTOR_PF] \
        [dict get [preamp::benches::fields gain {detector_pf 10.0}] DETECTOR_PF] \
        [preamp::benches::fields zin {detector_pf 10.0}]
} -result {22.5 10 {}}

# -----------------------------------------------------------------------------
# Netlist checks on edited copies
# -----------------------------------------------------------------------------

test netlist-2.1 {a netlist short of one unit fails} -body {
    check_units [edited {^xmd15 .*\n} ""]
} -returnCodes error -result "78 mirror units, not 79 (missing 'xmd15', extra '')"

test netlist-2.2 {a unit given twice fails} -body {
    check_units [edited {^(xmg5_31 .*)$} "\\1\n\\1"]
} -returnCodes error -result "mirror unit xmg5_31 appears twice"

test netlist-2.3 {a unit beyond its group fails} -body {
    check_units [edited {^xmg0_0 } "xmg0_1 "]
} -returnCodes error -result "79 mirror units, not 79 (missing 'xmg0_0', extra 'xmg0_1')"

test netlist-2.4 {a unit of another size fails} -body {
    check_units [edited {^(xmd7 .*) nf=4$} "\\1 nf=5"]
} -returnCodes error -match glob -result "mirror unit xmd7 is *nf=5*"

test netlist-2.5 {a unit of another model fails} -body {
    check_units [edited {^(xmd7 \S+ \S+ \S+ \S+) sky130_fd_pr__pfet_01v8} "\\1 sky130_fd_pr__pfet_01v8_lvt"]
} -returnCodes error -result "mirror unit xmd7 is a sky130_fd_pr__pfet_01v8_lvt"

foreach {number about pattern replacement carrier} {
    1 {m=2 on a unit}                 {^(xmd3 .*)$}    {\1 m=2}        xmd3
    2 {mult=2 on a switch}            {^(xswn5 .*)$}   {\1 mult=2}     xswn5
    3 {M = 1 on a unit}               {^(xmg1_0 .*)$}  {\1 M = 1}      xmg1_0
    4 {m=2 on a continuation line}    {^(xcnd .*)$}    "\\1\n+ m=2"    xcnd
    5 {MULT=2 on a resistor segment}  {^(xrc_r1 .*)$}  {\1 MULT=2}     xrc_r1
} {
    test netlist-2.6.$number "an instance with $about fails" -body {
        check_multipliers [edited $pattern $replacement]
    } -returnCodes error -result "instances with m= or mult=: $carrier"
}

test netlist-2.7 {an instance of an own subcircuit carrying m= fails} -body {
    check_multipliers "[slurp $view]\n.subckt top a b\nxpre a b a b a a a a a a a preamp m=2\n.ends top\n"
} -returnCodes error -result "instances with m= or mult=: xpre"

test netlist-2.8 {a parameter that only ends in m is no multiplier} -body {
    expr {[check_multipliers [edited {^(xmd3 .*)$} {\1 nrm=2}]] > 79}
} -result 1

foreach {number edit} {
    1 {vdd vss in out pd g1 g0 g2 g3 g4 g5}
    2 {vdd vss in out pd g0 g1 g2 g3 g4}
    3 {vdd vss in out pd g0 g1 g2 g3 g4 g5 g6}
} {
    test netlist-2.9.$number "pins '$edit' fail" -body {
        check_pins [edited {^\.subckt preamp .*$} ".subckt preamp $edit"] preamp $pins
    } -returnCodes error -result "subcircuit preamp has pins '$edit', not '$pins'"
}

test netlist-2.10 {a netlist without the preamp subcircuit fails} -body {
    check_units [edited {^\.subckt preamp } ".subckt preamq "]
} -returnCodes error -result "no subcircuit preamp"

test netlist-2.11 {a preamp subcircuit without .ends fails} -body {
    check_pins [edited {^\.ends preamp$} ""] preamp $pins
} -returnCodes error -result "subcircuit preamp has no .ends"

test netlist-2.12 {a missing netlist fails} -body {
    check_units [slurp [file join $runs missing.spice]]
} -returnCodes error -match glob -result "cannot open *missing.spice"

test netlist-2.13 {a netlist written from other sizes differs} -body {
    set other [dict get [orcalu::sizes::read $sizes] sizes]
    dict set other unit nf 5
    expr {[fresh $other] eq [body [slurp $view]]}
} -result 0

test netlist-2.14 {a netlist without its banner fails} -body {
    body [string map {\n\n \n} [slurp $view]]
} -returnCodes error -result "netlist has no blank line after its banner"

# -----------------------------------------------------------------------------
# Sizes reader
# -----------------------------------------------------------------------------

test netlist-3.1 {a sizes file of every kind reads} -body {
    set read [orcalu::sizes::read [case sizes_good.tcl]]
    list [dict keys [dict get $read sizes]] [dict get $read sizes n1 l] [dict get $read bias]
} -result {{n1 p1 r1 c1} 0.005 {}}

test netlist-3.2 {the sizes of the build read} -body {
    set read [orcalu::sizes::read $sizes]
    list [dict get $read sizes unit kind] [dict exists $read bias rest]
} -result {pfet 1}

foreach {number file expected} {
    1  sizes_missing.tcl             "*sizes_missing.tcl is missing or unreadable"
    2  sizes_garbled.tcl             "*sizes_garbled.tcl is garbled: missing close-brace"
    3  sizes_without_sizes.tcl       "*sets no 'sizes'"
    4  sizes_not_dict.tcl            "*'sizes' is not a dict"
    5  sizes_without_kind.tcl        "*device n1 has no kind"
    6  sizes_unknown_kind.tcl        "*device q1 has unknown kind 'npn'"
    7  sizes_without_width.tcl       "*device n1 lacks 'w'"
    8  sizes_without_length.tcl      "*device r1 lacks 'l'"
    9  sizes_zero_length.tcl         "*device n1 has l '0'"
    10 sizes_negative_width.tcl      "*device c1 has w '-0.005'"
    11 sizes_zero_fingers.tcl        "*device p1 has nf '0'"
    12 sizes_fractional_fingers.tcl  "*device p1 has nf '1.5'"
    13 sizes_zero_count.tcl          "*device r1 has count '0'"
    14 sizes_text_width.tcl          "*device n1 has w 'wide'"
    15 sizes_nan_length.tcl          "*device n1 has l 'NaN'"
    16 sizes_infinite_width.tcl      "*device r1 has w 'Inf'"
    17 sizes_unsafe.tcl              "*sizes_unsafe.tcl is garbled: invalid command name \"exec\""
} {
    test netlist-3.3.$number "the sizes file $file fails" -body {
        orcalu::sizes::read [case $file]
    } -returnCodes error -match glob -result $expected
}

# -----------------------------------------------------------------------------
# Bench templates
# -----------------------------------------------------------------------------

test netlist-4.1 {a template with every field filled reads} -body {
    set text [orcalu::netlist::bench [case bench_two_fields.sp] {CODES op FIGURE vdd}]
    lrange [split $text \n] 7 8
} -result {op {print vdd}}

test netlist-4.2 {a missing template fails} -body {
    orcalu::netlist::bench [case bench_missing.sp] {CODES op FIGURE vdd}
} -returnCodes error -match glob -result "bench template *bench_missing.sp is missing"

test netlist-4.3 {a field the template lacks fails} -body {
    orcalu::netlist::bench [case bench_two_fields.sp] {CODES op FIGURE vdd OUTPUT op}
} -returnCodes error -match glob -result "bench template * has no field @@OUTPUT@@"

test netlist-4.4 {a field left unfilled fails} -body {
    orcalu::netlist::bench [case bench_two_fields.sp] {CODES op}
} -returnCodes error -match glob -result "bench template *: field @@FIGURE@@ is not filled"

test netlist-4.5 {a field name differing in case is no match} -body {
    orcalu::netlist::bench [case bench_two_fields.sp] {CODES op figure vdd}
} -returnCodes error -match glob -result "bench template * has no field @@figure@@"

cleanupTests
