# =============================================================================
# stress.test   tests of the reading of every transistor's terminal voltages
# =============================================================================

package require tcltest
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root build tests stress]
file delete -force $runs
file mkdir $runs

source [file join $root blocks preamp benches.tcl]

proc cells {cell} {
    orcalu::stress::devices [file join $::cases stress_cells.spice] $cell
}

proc pair {} {
    orcalu::stress::devices [file join $::cases stress_pair.spice] pair
}

# the pair's transistors, as the reading gives them
proc pair_devices {} {
    lindex [pair] 1
}

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

test stress-1.1 {the pair's pins and transistors are read, the resistor passed over} -body {
    lassign [pair] pins devices
    list $pins [lmap device $devices {
        list [dict get $device name] [dict get $device kind] [dict get $device d] \
            [dict get $device g] [dict get $device s] [dict get $device b] \
            [dict get $device w] [dict get $device l]
    }]
} -result {{d g vdd vss} {{xn1 nfet d g vss vss 1.0 0.15} {xp1 pfet d g vdd vdd 1.0 0.15}}}

test stress-1.2 {a subckt without transistors is an error} -body {
    cells nofets
} -returnCodes error -match glob -result {*stress_cells.spice: subckt nofets holds no nfet or pfet}

test stress-1.3 {a subckt without pins is an error} -body {
    cells nopins
} -returnCodes error -match glob -result {*stress_cells.spice:*: subckt nopins has no pins}

test stress-1.4 {a transistor short of two nodes is an error} -body {
    cells short
} -returnCodes error -match glob -result {*stress_cells.spice:*: cannot read the transistor 'xn1 a b *'}

test stress-1.5 {a transistor without a width is an error} -body {
    cells nowidth
} -returnCodes error -match glob -result {*: the transistor 'xn1 a b b b *' has no w}

test stress-1.6 {a negative width is an error} -body {
    cells badwidth
} -returnCodes error -match glob -result {*: w=-1 is not a size}

test stress-1.7 {a subckt without .ends is an error} -body {
    cells open
} -returnCodes error -match glob -result {*stress_cells.spice:*: subckt open has no .ends}

test stress-1.8 {a missing subckt is an error} -body {
    cells amp
} -returnCodes error -match glob -result {*stress_cells.spice: no subckt amp}

test stress-1.9 {a missing netlist is an error} -body {
    orcalu::stress::devices [file join $cases stress_none.spice] pair
} -returnCodes error -match glob -result {netlist *stress_none.spice is missing or unreadable}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

set pins {d g vdd vss}
set deck "xcell d g vdd 0 pair\n*stress: save\ntran 1n 10n\n*stress: measure one"

test stress-2.1 {a pin on ground reads as 0, an inner net through the instance} -body {
    set outside [orcalu::stress::outside $deck xcell $pins pair]
    list [orcalu::stress::node xcell $outside vss] [orcalu::stress::node xcell $outside d] \
        [orcalu::stress::node xcell $outside m]
} -result {0 v(d) v(xcell.m)}

test stress-2.2 {the nfet's forward bias is body over source and drain} -body {
    set outside [orcalu::stress::outside $deck xcell $pins pair]
    lsearch -inline -glob [orcalu::stress::measures [pair_devices] xcell $outside one] "let s_one_0_forward*"
} -result {let s_one_0_forward = max(vecmax(0 - 0), vecmax(0 - v(d)))}

test stress-2.3 {the pfet's forward bias is source and drain over body} -body {
    set outside [orcalu::stress::outside $deck xcell $pins pair]
    lsearch -inline -glob [orcalu::stress::measures [pair_devices] xcell $outside one] "let s_one_1_forward*"
} -result {let s_one_1_forward = max(vecmax(v(vdd) - v(vdd)), vecmax(v(d) - v(vdd)))}

test stress-2.4 {the save marker saves every terminal net but ground} -body {
    lassign [orcalu::stress::expand $deck [pair_devices] $pins xcell pair] text tags
    list [lsearch -inline -glob [split $text \n] save*] $tags
} -result {{save v(d) v(g) v(vdd)} one}

test stress-2.12 {the 451 nets of 450 devices are saved in lines of at most 200 names} -body {
    set many {}
    for {set index 0} {$index < 450} {incr index} {
        lappend many [dict create name xn$index kind nfet d n$index g g s vss b vss w 1.0 l 0.15]
    }
    lassign [orcalu::stress::expand $deck $many $pins xcell pair] text tags
    set saves [lsearch -all -inline -glob [split $text \n] save*]
    set names [concat {*}[lmap line $saves {lrange $line 1 end}]]
    list [lmap line $saves {expr {[llength $line] - 1}}] [llength [lsort -unique $names]]
} -result {{200 200 51} 451}

# n devices of the pair's deck have n inner drains and the gate g as nets
proc save_lengths {count} {
    set many {}
    for {set index 0} {$index < $count} {incr index} {
        lappend many [dict create name xn$index kind nfet d n$index g g s vss b vss w 1.0 l 0.15]
    }
    lassign [orcalu::stress::expand $::deck $many $::pins xcell pair] text tags
    lmap line [lsearch -all -inline -glob [split $text \n] save*] {expr {[llength $line] - 1}}
}

test stress-2.13 {200 nets take one save line and 201 nets two} -body {
    list [save_lengths 199] [save_lengths 200]
} -result {200 {200 1}}

test stress-2.5 {a measure before the save is an error} -body {
    orcalu::stress::expand "xcell d g vdd 0 pair\n*stress: measure one\n*stress: save" \
        [pair_devices] $pins xcell pair
} -returnCodes error -result {the marker '*stress: measure one' comes before the save marker}

test stress-2.6 {a run measured twice is an error} -body {
    orcalu::stress::expand "$deck\n*stress: measure one" [pair_devices] $pins xcell pair
} -returnCodes error -result {the run one is measured twice}

test stress-2.7 {a deck that measures no run is an error} -body {
    orcalu::stress::expand "xcell d g vdd 0 pair\n*stress: save" [pair_devices] $pins xcell pair
} -returnCodes error -result {the stress deck measures no run}

test stress-2.8 {an unknown marker is an error} -body {
    orcalu::stress::expand "$deck\n*stress: plot" [pair_devices] $pins xcell pair
} -returnCodes error -result {cannot read the marker '*stress: plot'}

test stress-2.9 {a cell library that the kit lacks is an error} -body {
    orcalu::stress::expand "*stress: cells nokit_cells\n$deck" [pair_devices] $pins xcell pair
} -returnCodes error -match glob -result {the kit's cell library nokit_cells is not at *}

test stress-2.10 {an instance with a pin short is an error} -body {
    orcalu::stress::expand "xcell d g 0 pair\n*stress: save\n*stress: measure one" [pair_devices] $pins xcell pair
} -returnCodes error -result {the deck's xcell is not one instance of pair with 4 pins}

test stress-2.11 {a deck without the instance is an error} -body {
    orcalu::stress::expand "*stress: save\n*stress: measure one" [pair_devices] $pins xcell pair
} -returnCodes error -result {the deck has no instance xcell of pair}

# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

test stress-3.1 {the greatest is picked with the smaller first} -body {
    orcalu::stress::worst {{a 0 ds 1.5} {a 1 gd 1.9}} {ds gd}
} -result {a 1 gd 1.9}

test stress-3.2 {the greatest is picked with the smaller last} -body {
    orcalu::stress::worst {{a 1 gd 1.9} {a 0 ds 1.5}} {ds gd}
} -result {a 1 gd 1.9}

test stress-3.3 {quantities not named are passed over} -body {
    orcalu::stress::worst {{a 0 forward 2.5} {a 1 ds 1.5}} {ds}
} -result {a 1 ds 1.5}

test stress-3.4 {the first of equal values stands} -body {
    orcalu::stress::worst {{a 0 ds 1.5} {b 1 ds 1.5}} {ds}
} -result {a 0 ds 1.5}

test stress-3.5 {nothing to pick from is an error} -body {
    orcalu::stress::worst {{a 0 forward 2.5}} {ds}
} -returnCodes error -result {no value of ds was read}

proc printed {skip garble} {
    set lines {}
    foreach index {0 1} {
        foreach quantity $orcalu::stress::quantities {
            set name s_one_${index}_$quantity
            if {$name eq $skip} {
                continue
            }
            set value [expr {$name eq $garble ? "1.0e+00x" : "1.000000e+00"}]
            lappend lines "$name = $value"
        }
    }
    return [join $lines \n]
}

test stress-3.6 {every printed value is read} -body {
    llength [orcalu::stress::read [printed {} {}] [pair_devices] one]
} -result 12

test stress-3.7 {a value missing from the output is an error} -body {
    orcalu::stress::read [printed s_one_1_gd {}] [pair_devices] one
} -returnCodes error -match glob -result {*s_one_1_gd*}

test stress-3.8 {a garbled value is an error} -body {
    orcalu::stress::read [printed {} s_one_0_ds] [pair_devices] one
} -returnCodes error -match glob -result {figure s_one_0_ds has no readable value*}

test stress-3.9 {an extracted device is named as in the schematic, drain and source swapped} -body {
    set schematic [list [dict create name xsul kind pfet d su g vss s sut b vdd w 0.42 l 20.0]]
    orcalu::stress::label [dict create name x41 kind pfet d sut__a_1t0 g vss__label1xt3 \
        s su__a_2t1 b vdd__label0xt2 w 0.42 l 20.0] $schematic
} -result xsul

test stress-3.10 {a device of another length keeps its own name} -body {
    set schematic [list [dict create name xsul kind pfet d su g vss s sut b vdd w 0.42 l 20.0]]
    orcalu::stress::label [dict create name x41 kind pfet d su g vss s sut b vdd w 0.42 l 10.0] $schematic
} -result x41

# -----------------------------------------------------------------------------
# Run, against the hand values of driven nodes
# -----------------------------------------------------------------------------

# The pair's drain goes from 0 to 1.93 V and to -0.2 V with its gate at 0.
# By hand: the nfet (source and body at 0) sees 1.93 V drain to source and
# gate to drain, 1.93 V reverse and 0.2 V forward on its drain; the pfet
# (source and body at 1.8 V) sees 2.0 V drain to source and reverse on its
# drain, 1.8 V gate to source and gate to body, and 0.13 V forward.
set header [file join $runs header.spice]
set channel [open $header w]
puts $channel [orcalu::kit::header [dict create name tt process tt vdd 1.8 temp 27]]
close $channel
set netlist [file join $cases stress_pair.spice]
if {[catch {orcalu::stress::run [file join $cases stress_pair.sp] $netlist $header pair xcell \
        $netlist [file join $runs pair]} pair_result]} {
    set pair_error $pair_result
    set pair_result {}
}

proc pair_figure {args} {
    if {[info exists ::pair_error]} {
        error "the pair run failed: $::pair_error"
    }
    return [dict get $::pair_result {*}$args]
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.002}
}

test stress-4.1 {the worst voltage is the pfet's 2.0 V drain to source} -body {
    lassign [pair_figure voltage] tag device quantity value
    list $tag $device $quantity [near $value 2.0]
} -result {ramp xp1 ds 1}

test stress-4.2 {the worst forward bias is the nfet drain's 0.2 V} -body {
    lassign [pair_figure forward] tag device quantity value
    list $tag $device $quantity [near $value 0.2]
} -result {ramp xn1 forward 1}

test stress-4.3 {each device's worst, greatest first, with its forward bias} -body {
    lmap row [pair_figure devices] {
        lassign $row device own tag quantity value forward
        list $device $quantity [near $value [expr {$device eq "xp1" ? 2.0 : 1.93}]] \
            [near $forward [expr {$device eq "xp1" ? 0.13 : 0.2}]]
    }
} -result {{xp1 ds 1 1} {xn1 ds 1 1}}

test stress-4.4 {the run's figures} -body {
    set run [pair_figure runs ramp]
    list [near [dict get $run voltage] 2.0] [near [dict get $run forward] 0.2]
} -result {1 1}

test stress-4.5 {a missing header is an error} -body {
    orcalu::stress::run [file join $cases stress_pair.sp] $netlist [file join $runs none.spice] \
        pair xcell $netlist [file join $runs none]
} -returnCodes error -match glob -result {*none.spice is missing}

test stress-4.7 {a deck that ngspice refuses is an error} -body {
    orcalu::stress::run [file join $cases stress_pair_unknown.sp] $netlist $header pair xcell \
        $netlist [file join $runs unknown]
} -returnCodes error -match glob -result {ngspice failed on the stress deck in *unknown*}

test stress-4.6 {the command outside signoff is an error} -body {
    exec [info nameofexecutable] [file join $root bin orcalu] stress preamp [file join $root views preamp]
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

test stress-5.1 {the first case sleeps at 50 ns and wakes 1 us later, the second wakes at 1 us} -body {
    preamp::benches::stress_commands 1.8
} -result {sleep {{0 0 50n 0 51n 1.8 1050n 1.8 1051n 0} 3050} asleep {{0 1.8 1000n 1.8 1001n 0} 3000}}

test stress-5.2 {the bench measures one run a case and code, at most 0.5 ns a step} -body {
    set runs_text [dict get [preamp::benches::stress_fields] RUNS]
    list [regexp -all -line {^\*stress: measure code(16|63)$} $runs_text] \
        [regexp -all -line {^\*stress: measure asleep_code(16|63)$} $runs_text] \
        [regexp -all -line {^tran 0.5n 3050n 0$} $runs_text] \
        [regexp -all -line {^tran 0.5n 3000n 0$} $runs_text]
} -result {2 2 2 2}

test stress-5.3 {each run sets its command at the supply of the operating point} -body {
    set runs_text [dict get [preamp::benches::stress_fields] RUNS]
    regexp -all -inline -line {^alter @vcmd.*$} $runs_text
} -result {{alter @vcmd[pwl] = [ 0 0 50n 0 51n $vhigh 1050n $vhigh 1051n 0 ]} {alter @vcmd[pwl] = [ 0 0 50n 0 51n $vhigh 1050n $vhigh 1051n 0 ]} {alter @vcmd[pwl] = [ 0 $vhigh 1000n $vhigh 1001n 0 ]} {alter @vcmd[pwl] = [ 0 $vhigh 1000n $vhigh 1001n 0 ]}}

cleanupTests
