# =============================================================================
# fault.test   planted faults
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root  [file dirname [file dirname [file normalize [info script]]]]
set runs  [file join $root build tests fault]
set patch [file join $root tests faults short_mirror_gate.patch]

source [file join $root tests project.tcl]

# -----------------------------------------------------------------------------
# Planted fault
# -----------------------------------------------------------------------------

set fault [sized_project [file join $runs fault]]

test fault-1.1 {the short_mirror_gate patch says it is a deliberate test bug} -body {
    set channel [open $patch]
    set head [gets $channel]
    close $channel
    string match -nocase "*deliberate test bug*" $head
} -result 1

test fault-1.2 {the short_mirror_gate patch applies to a copy} -body {
    exec patch -p1 -d $fault -i $patch
} -match glob -result "*patching file blocks/preamp/layout.tcl*"

# -----------------------------------------------------------------------------
# Planted circuit faults
# -----------------------------------------------------------------------------

# Each circuit fault patches both generators of a copy, whose schematic is
# written and checked for DC paths as the fault's build does.  signoff's
# faults check draws and simulates it.
proc patched {name} {
    set folder [sized_project [file join $::runs $name]]
    exec patch -p1 -d $folder -i [file join $::root tests faults $name.patch]
    exec [info nameofexecutable] [file join $folder bin orcalu] views preamp
    set path [file join $folder build preamp views preamp.spice]
    return [list $folder [orcalu::text $path "$path is missing"]]
}

set halved [patched halved_bit16]
set unregulated [patched no_regulator]
set half_unit [patched half_bit2_unit]

proc instances {text pattern} {
    return [lsort [regexp -all -inline -line -- "^x$pattern\\M" $text]]
}

foreach name {halved_bit16 no_regulator half_bit2_unit} {
    test fault-3.$name.1 "the $name patch says it is a deliberate test bug" -body {
        set channel [open [file join $root tests faults $name.patch]]
        set head [gets $channel]
        close $channel
        string match -nocase "*deliberate test bug*" $head
    } -result 1

    test fault-3.$name.2 "the $name patch changes both generators" -body {
        set path [file join $root tests faults $name.patch]
        set text [orcalu::text $path "$path is missing"]
        lsort [regexp -all -inline -line {^\+\+\+ \S+} $text]
    } -result {{+++ b/blocks/preamp/layout.tcl} {+++ b/blocks/preamp/netlist.tcl}}
}

test fault-3.1 {halved_bit16 leaves 8 units and 8 switch fingers in bit 4} -body {
    lassign $halved folder text
    list [llength [instances $text {mg4_\d+}]] [llength [instances $text {mg5_\d+}]] \
        [regexp -inline -line {^xswn4 .*nf=\d+} $text]
} -result {8 32 {{xswn4 pg en4 gl4 vss sky130_fd_pr__nfet_01v8 w=16.000 l=0.15 nf=8}}}

test fault-3.1.1 {half_bit2_unit leaves xmg2_2 alone with two of its four fingers} -body {
    lassign $half_unit folder text
    lmap line [instances $text {mg2_\d+ .*}] {regexp -inline {\S+$} $line}
} -result {nf=4 nf=4 nf=2 nf=4}

test fault-3.2 {no_regulator leaves out M2, Rc, MPD and MP2 and puts M1's gate on y} -body {
    lassign $unregulated folder text
    list [instances $text {(m2|mp2|mpd|rc\w*|pdvg)}] [regexp -inline -line {^xm1 \S+ \S+} $text] \
        [regexp -all -line {\mvg1\M} $text]
} -result {{} {{xm1 nd y}} 0}

test fault-3.3 {the no_regulator copy has no DC path with pd high} -body {
    lassign $unregulated folder text
    exec [info nameofexecutable] [file join $folder bin orcalu] dcpath preamp
} -result "orcalu: no DC path from vdd to vss with pd high in preamp"

cleanupTests
