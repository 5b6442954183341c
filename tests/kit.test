# =============================================================================
# kit.test   corner headers against the kit's own values
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root   [file dirname [file dirname [file normalize [info script]]]]
set limits [file join $root signoff preamp.limits.toml]
set runs   [file join $root build tests kit]
source [file join $root tests project.tcl]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc within {tolerance value reference} {
    return [expr {abs($value - $reference) <= $tolerance * abs($reference)}]
}

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# Four res_high_po of two widths and two lengths.  The heads drop out of the
# difference of two lengths, and the width offset of the body (weff is w plus
# a constant above 0.69 um) drops out of the difference of two widths.  The
# run is at the model's tnom of 30 C, so tc1 and tc2 drop out as well.
set sheet_widths  {1 2}
set sheet_lengths {10 110}

proc sheet_body {} {
    set lines {}
    foreach w $::sheet_widths {
        foreach l $::sheet_lengths {
            lappend lines "vw${w}l$l a_w${w}_l$l 0 1" \
                "xw${w}l$l a_w${w}_l$l 0 0 sky130_fd_pr__res_high_po w=$w l=$l"
        }
    }
    lappend lines .control "set numdgt=10" op
    foreach w $::sheet_widths {
        foreach l $::sheet_lengths {
            lappend lines "let r_w${w}_l$l = -1/i(vw${w}l$l)" "print r_w${w}_l$l"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc sheet {figures} {
    lassign $::sheet_widths w1 w2
    lassign $::sheet_lengths l1 l2
    foreach w $::sheet_widths {
        set difference [expr {[dict get $figures r_w${w}_l$l2] - [dict get $figures r_w${w}_l$l1]}]
        set weff_over_sheet($w) [expr {($l2 - $l1) / $difference}]
    }
    return [expr {($w2 - $w1) / ($weff_over_sheet($w2) - $weff_over_sheet($w1))}]
}

# An nfet_01v8 and a pfet_01v8 each of 2 um by 0.15 um and 2 um by 1 um, at
# 0.9 V from gate to source and from drain to source.
set fets {
    nfet_short {d  0 sky130_fd_pr__nfet_01v8 0.15}
    nfet_long  {d  0 sky130_fd_pr__nfet_01v8 1}
    pfet_short {dp s sky130_fd_pr__pfet_01v8 0.15}
    pfet_long  {dp s sky130_fd_pr__pfet_01v8 1}
}

proc fet_body {} {
    set lines {"vd d 0 0.9" "vg g 0 0.9" "vs s 0 1.8" "vdp dp 0 0.9"}
    dict for {name fet} $::fets {
        lassign $fet drain source model length
        lappend lines "x$name $drain g $source $source $model w=2 l=$length"
    }
    lappend lines .control "set numdgt=10" op
    dict for {name fet} $::fets {
        set model [lindex $fet 2]
        foreach quantity {id gm} {
            lappend lines "let ${quantity}_$name = @m.x$name.m$model\[$quantity\]" \
                "print ${quantity}_$name"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc plain_lib_deck {section} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return "* fets, plain library section $section\n.lib \"$library\" $section\n.temp 27\n[fet_body]\n"
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

set sheet_figures {}
foreach w $sheet_widths {
    foreach l $sheet_lengths {
        lappend sheet_figures r_w${w}_l$l
    }
}
set fet_figures [concat {*}[lmap name [dict keys $fets] {list id_$name gm_$name}]]

set corners [limits_corners $limits]
set jobs {}
foreach corner $corners {
    dict set corner temp 30
    set name [dict get $corner name]
    set title "* res_high_po sheet, corner $name at 30 C"
    lappend jobs [list [file join $runs sheet_$name] \
        [orcalu::sim::deck $title $corner [sheet_body]] $sheet_figures]
}
foreach process {ss ff} {
    set corner [dict create name ${process}_typical process $process vdd 1.80 temp 27]
    lappend jobs [list [file join $runs fet_${process}_header] \
        [orcalu::sim::deck "* fets, header of $process" $corner [fet_body]] $fet_figures]
    lappend jobs [list [file join $runs fet_${process}_lib] [plain_lib_deck $process] $fet_figures]
}
set results {}
if {[catch {orcalu::pool::run $jobs} results]} {
    set run_error $results
    set results {}
}

proc figures {name} {
    set folder [file join $::runs $name]
    if {![dict exists $::results $folder]} {
        error "no run $name: [expr {[info exists ::run_error] ? $::run_error : {}}]"
    }
    return [dict get $::results $folder]
}

# Figures of two runs that are not within tolerance, as name and both values
proc mismatches {tolerance run reference} {
    set figures [figures $run]
    set reference_figures [figures $reference]
    set off {}
    dict for {name value} $reference_figures {
        if {![dict exists $figures $name] || ![within $tolerance [dict get $figures $name] $value]} {
            lappend off $name [expr {[dict exists $figures $name] ? [dict get $figures $name] : "-"}] $value
        }
    }
    if {[dict size $reference_figures] != 8} {
        error "$reference has [dict size $reference_figures] figures, not 8"
    }
    return $off
}

# -----------------------------------------------------------------------------
# Sheet resistance
# -----------------------------------------------------------------------------

test kit-1.1 {the limits file holds the five corners} -body {
    lmap corner $corners {list [dict get $corner name] [res_spelling $corner]}
} -result {{tt nom} {ss_cold high} {ss_hot high} {ff_cold low} {ff_hot low}}

test kit-1.2 {the kit gives 325, 370 and 277 ohm/sq} -body {
    lmap spelling {nom high low} {kit_sheet $spelling}
} -result {325.0 370.0 277.0}

test kit-1.3 {the tolerance check rejects a value just past its limit} -body {
    list [within 0.01 [expr {325 * 1.0099}] 325] [within 0.01 [expr {325 * 1.0101}] 325] \
        [within 0.01 [expr {325 * 0.9899}] 325]
} -result {1 0 0}

set number 0
foreach corner $corners {
    set name [dict get $corner name]
    test kit-1.4.[incr number] "the sheet resistance of corner $name is the kit's value" -body {
        set simulated [sheet [figures sheet_$name]]
        set kit [kit_sheet [res_spelling $corner]]
        if {![within 0.01 $simulated $kit]} {
            error "simulated [format %.2f $simulated] ohm/sq, kit $kit ohm/sq"
        }
        set kit
    } -result [kit_sheet [res_spelling $corner]]
}

test kit-1.5 {the high and low corners are off the nominal sheet by more than 1 %} -body {
    lmap name {ss_cold ff_hot} {within 0.01 [sheet [figures sheet_$name]] [kit_sheet nom]}
} -result {0 0}

# -----------------------------------------------------------------------------
# Operating points against the library sections
# -----------------------------------------------------------------------------

test kit-2.1 {the ss header matches the library's ss section} -body {
    mismatches 0.001 fet_ss_header fet_ss_lib
} -result {}

test kit-2.2 {the ff header matches the library's ff section} -body {
    mismatches 0.001 fet_ff_header fet_ff_lib
} -result {}

test kit-2.3 {the ss header is off the library's ff section} -body {
    expr {[llength [mismatches 0.001 fet_ss_header fet_ff_lib]] == 3 * 8}
} -result 1

test kit-2.4 {the figures are drain current and gm of four devices} -body {
    lsort [dict keys [figures fet_ss_header]]
} -result [lsort $fet_figures]

# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

set tt {name tt process tt vdd 1.80 temp 27}

test kit-3.1 {the header of ss_cold takes ss fets and high res and cap} -body {
    set header [orcalu::kit::header {name ss_cold process ss vdd 1.71 temp -40 res high cap high}]
    list [lmap line [split $header \n] {
        expr {[regexp {^\.include ".*/([^/]+)"$} $line -> file] ? $file : [continue]}
    }] [regexp -line {^\.temp -40$} $header] [regexp -line {^\.param vdd=1.71$} $header]
} -result [list [list \
    parameters_fet_ss.spice parameters_res_high.spice parameters_cap_high.spice \
    models_global.spice models_fet.spice models_bjt.spice models_diodes.spice \
    models_resistors.spice models_capacitors.spice ss.spice specialized_cells.spice \
    res_high__cap_high.spice res_high__cap_high__lin.spice] 1 1]

test kit-3.1.0 {the header's solver options are signoff's} -body {
    set text [slurp [file join $root signoff preamp.toml]]
    if {![regexp {(?n)^\[spice\]\n(?:#.*\n|\s*\n)*options\s*=\s*"([^"]*)"} $text -> signoff]} {
        error "signoff/preamp.toml has no \[spice\] options"
    }
    list [regexp -line -inline {^\.option .*$} [orcalu::kit::header $tt]] $signoff
} -result {{{.option klu}} klu}

test kit-3.1.1 {the header of tt takes the typical rescap files} -body {
    lmap line [split [orcalu::kit::header $tt] \n] {
        expr {[regexp {^\.include ".*/(corners/[^"]+|rescap/res_[^"]+)"$} $line -> file] ? $file : [continue]}
    }
} -result {corners/tt.spice corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice}

test kit-3.1.2 {a corner of high res with nominal cap has no rescap file in the kit} -body {
    orcalu::kit::header [dict merge $tt {res high cap nom}]
} -returnCodes error -result "kit sky130A lacks ../rescap/res_high__cap_typical.spice"

test kit-3.2 {every process and res and cap value gives a header} -body {
    set count 0
    foreach process {tt ss ff sf fs} {
        foreach value {typical nom high low} {
            orcalu::kit::header [dict merge $tt [list process $process res $value cap $value]]
            incr count
        }
    }
    set count
} -result 20

test kit-3.3 {the mismatch option sets the mismatch switch} -body {
    list [regexp {mc_mm_switch=0} [orcalu::kit::header $tt]] \
        [regexp {mc_mm_switch=1} [orcalu::kit::header $tt mismatch 1]]
} -result {1 1}

test kit-3.4 {a kit named nokit fails and is named} -body {
    orcalu::kit::header $tt kit nokit
} -returnCodes error -match glob -result "kit nokit has no continuous models*"

# Limits files that name another kit, or none, beside the project's own.
proc limits_with_kit {name line} {
    global runs limits
    file mkdir $runs
    set path [file join $runs $name.toml]
    set text [regsub -line {^kit\s*=.*$} [slurp $limits] $line]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test kit-3.4.1 {the specification's kit sky130 is read from the folder sky130A} -body {
    orcalu::kit::named $limits
} -result sky130A

test kit-3.4.2 {a limits file naming the kit nokit is refused with the kits known here} -body {
    set path [limits_with_kit nokit {kit = "nokit"}]
    orcalu::kit::named $path
} -returnCodes error -result "[file join $runs nokit.toml] names the kit 'nokit', which is not on\
    this machine; the kits here: sky130 (\$PDK_ROOT/sky130A)"

test kit-3.4.3 {a limits file naming no kit is refused} -body {
    orcalu::kit::named [limits_with_kit kitless {}]
} -returnCodes error -result "[file join $runs kitless.toml] names no kit"

test kit-3.4.4 {a kit's folder name is not a kit name of the limits file} -body {
    orcalu::kit::named [limits_with_kit folder {kit = "sky130A"}]
} -returnCodes error -match glob -result "*names the kit 'sky130A', which is not on this machine*"

test kit-3.4.5 {a missing limits file fails} -body {
    orcalu::kit::named [file join $runs nothing.toml]
} -returnCodes error -match glob -result "limits file *nothing.toml is missing or unreadable"

foreach {number key value} {
    1 process xx
    2 process sss
    3 process {}
    4 res     higher
    5 cap     medium
    6 res     HIGH
} {
    test kit-3.5.$number "a $key of '$value' fails" -body {
        orcalu::kit::header [dict replace $tt $key $value]
    } -returnCodes error -result "corner tt: unknown $key '$value'"
}

foreach {number key} {1 name 2 process 3 vdd 4 temp} {
    test kit-3.6.$number "a corner without $key fails" -body {
        orcalu::kit::header [dict remove $tt $key]
    } -returnCodes error -match glob -result "corner lacks '$key'*"
}

test kit-3.7 {an unset PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        orcalu::kit::header $tt
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result "PDK_ROOT is not set"

test kit-3.8 {a kit short of one model file fails and names it} -body {
    set fake [file join $runs fake_pdk]
    set folder [file join $fake sky130A libs.tech combined continuous]
    file delete -force $fake
    file mkdir $folder
    foreach file [glob -tails -directory [orcalu::kit::continuous] *.spice] {
        if {$file ne "models_capacitors.spice"} {
            close [open [file join $folder $file] w]
        }
    }
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $fake
    try {
        orcalu::kit::header $tt
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result "kit sky130A lacks models_capacitors.spice"

# -----------------------------------------------------------------------------
# Hand run against signoff
# -----------------------------------------------------------------------------

# The gain bench run as the README gives it, from `orcalu header`, and by
# `signoff sim --schematic`.  Every gain must agree to the coarser of the
# two printed precisions.
proc hand_gain {corner} {
    lassign [hand_run [file join $::runs hand_$corner] $corner gain] status output
    if {$status} {
        error "the hand run of the gain bench at $corner exited with $status"
    }
    return $output
}

proc signoff_gain {corner} {
    global root
    set here [pwd]
    cd $root
    try {
        exec signoff sim signoff/preamp.toml gain --corner $corner --schematic 2>@1
    } finally {
        cd $here
    }
    return [slurp [file join $root build signoff preamp.sim.gain spec gain $corner run.log]]
}

# Names of the gains that differ, with both printings
proc gain_differences {hand signoff} {
    set names {}
    for {set code 0} {$code < 64} {incr code} {
        lappend names gain_code$code
    }
    set off {}
    foreach name $names {
        set pattern "(?n)^\\s*$name\\s*=\\s*(\\S+)"
        if {![regexp $pattern $hand -> first] || ![regexp $pattern $signoff -> second]} {
            error "$name is not printed by both runs"
        }
        if {![orcalu::sim::same $first $second]} {
            lappend off $name $first $second
        }
    }
    return $off
}

foreach {number corner} {1 tt 2 ss_cold} {
    test kit-4.$number "a hand run of the gain bench at $corner agrees with signoff sim" -body {
        gain_differences [hand_gain $corner] [signoff_gain $corner]
    } -result {}
}

test kit-4.3 {the comparison fails when a run lacks a gain} -body {
    gain_differences "gain_code0 = 1.000001e+00" "gain_code0 = 1.000000e+00"
} -returnCodes error -result "gain_code1 is not printed by both runs"

test kit-4.4 {the comparison lists a gain one printed digit apart} -body {
    set hand {}
    set other {}
    for {set code 0} {$code < 64} {incr code} {
        append hand "gain_code$code = 1.000000e+00\n"
        set value 1.000000e+00
        if {$code == 5} {
            set value 1.000001e+00
        }
        append other "gain_code$code = $value\n"
    }
    gain_differences $hand $other
} -result {gain_code5 1.000000e+00 1.000001e+00}

cleanupTests
