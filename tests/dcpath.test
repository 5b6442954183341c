# =============================================================================
# dcpath.test   tests of the power-down DC path check
# =============================================================================

package require tcltest
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc check {name cell assignments} {
    orcalu::dcpath::check [file join $::cases $name] $cell $assignments
}

# -----------------------------------------------------------------------------
# Preamplifier
# -----------------------------------------------------------------------------

test dcpath-1.1 {preamp has no DC path with pd high} -body {
    orcalu::dcpath::check [file join $root views preamp preamp.spice] preamp {pd 1}
} -result {}

test dcpath-1.2 {preamp with Rc tied to vdd conducts through the vg1 clamp (DR3)} -body {
    set paths [check dcpath_preamp_dr3.spice preamp {pd 1}]
    lsearch -inline -glob $paths "*-xrc_r2- vg1 -xpdvg- vss"
} -result {vdd -xrc_r1- rc_1 -xrc_r2- vg1 -xpdvg- vss}

# -----------------------------------------------------------------------------
# Small netlists
# -----------------------------------------------------------------------------

test dcpath-2.1 {inverter chain with its input assigned is clean} -body {
    check dcpath_chain.spice chain {a 1}
} -result {}

test dcpath-2.2 {inverter chain with its input unknown may conduct in both stages} -body {
    check dcpath_chain.spice chain {}
} -result {{vdd -xp1?- m -xn1?- vss} {vdd -xp2?- y -xn2?- vss}}

test dcpath-2.3 {cell and pin names are read in any case} -body {
    check dcpath_chain.spice CHAIN {A 0}
} -result {}

test dcpath-2.4 {resistor divider conducts from vdd to vss} -body {
    check dcpath_divider.spice divider {}
} -result {{vdd -xtop- mid -xbottom- vss}}

test dcpath-2.5 {capacitor alone never conducts} -body {
    check dcpath_cap.spice decap {}
} -result {}

# -----------------------------------------------------------------------------
# Errors
# -----------------------------------------------------------------------------

test dcpath-3.1 {missing netlist is an error} -body {
    check dcpath_none.spice chain {}
} -returnCodes error -match glob \
    -result {netlist *dcpath_none.spice is missing or unreadable}

test dcpath-3.2 {missing subckt is an error} -body {
    check dcpath_chain.spice amp {}
} -returnCodes error -match glob \
    -result {*dcpath_chain.spice: no subckt amp}

test dcpath-3.3 {unknown model is an error} -body {
    check dcpath_model.spice clamp {}
} -returnCodes error -match glob \
    -result {*dcpath_model.spice:7: cannot judge 'xd *', sky130_fd_pr__diode_* is not a kit device}

test dcpath-3.4 {instance of an own subcircuit is an error} -body {
    check dcpath_chain.spice other {}
} -returnCodes error -match glob \
    -result {*dcpath_chain.spice:20: cannot judge 'xbuf *', buffer is not a kit device}

test dcpath-3.5 {MOS line short of one node is an error} -body {
    check dcpath_garbled.spice inv {}
} -returnCodes error -match glob \
    -result {*dcpath_garbled.spice:7: cannot parse 'xn y a vss *'}

test dcpath-3.6 {assigned pin outside the subckt is an error} -body {
    check dcpath_chain.spice chain {b 1}
} -returnCodes error -match glob \
    -result {*dcpath_chain.spice:5: b is not a pin of subckt chain}

rename check {}
unset root cases
cleanupTests
