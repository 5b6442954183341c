# =============================================================================
# layout.tcl   Magic layout generator of the charge preamplifier
# =============================================================================

# Sourced by `orcalu layout preamp` inside Magic, which then calls main.
# Draws the block from build/preamp/sizes.tcl alone and writes its cells and
# preamp.gds into the folder given.  The connections below are written here
# apart from the schematic writer, so that LVS compares two descriptions.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib orcalu sizes.tcl]
source [file join $root lib orcalu layout.tcl]

namespace eval preamp::layout {
    variable row_width  70.0
    variable tap_pitch  12.0
    variable part_width 24.0
    variable pins {vdd vss in out pd g0 g1 g2 g3 g4 g5}
}

# -----------------------------------------------------------------------------
# Items
# -----------------------------------------------------------------------------

# One device of the sizes file as one or more parallel parts, each a cell of
# at most part_width.  diode ties the gate to the drain.
proc preamp::layout::device {sizes key instance nets {fingers ""} {diode 0}} {
    variable part_width
    set size [orcalu::sizes::device $sizes $key]
    set kind [dict get $size kind]
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [expr {$fingers eq "" ? [dict get $size nf] : $fingers}]
    set pitch [expr {$l + 0.29}]
    set parts [expr {max(1, int(ceil(($nf * $pitch) / $part_width)))}]
    set items {}
    set left $nf
    for {set part 0} {$part < $parts} {incr part} {
        set share [expr {int(ceil(double($left) / ($parts - $part)))}]
        set left [expr {$left - $share}]
        set cell [format "%s_w%s_l%s_f%d%s" $kind [string map {. p} $w] [string map {. p} $l] \
            $share [expr {$diode ? "_d" : ""}]]
        set geometry [orcalu::layout::mos $cell $kind $w $l $share $diode]
        set terms [dict create s [dict get $nets s] d [dict get $nets d]]
        if {!$diode} {
            dict set terms g [dict get $nets g]
        }
        lappend items [list [expr {$parts > 1 ? "${instance}_$part" : $instance}] $geometry $terms]
    }
    return $items
}

proc preamp::layout::resistor {sizes key instance from to} {
    set size [orcalu::sizes::device $sizes $key]
    set count [expr {[dict exists $size count] ? [dict get $size count] : 1}]
    set cell [format "res_w%s_l%s" [string map {. p} [dict get $size w]] [string map {. p} [dict get $size l]]]
    set geometry [orcalu::layout::resistor $cell [dict get $size w] [dict get $size l]]
    set items {}
    set node $from
    for {set segment 1} {$segment <= $count} {incr segment} {
        set next [expr {$segment == $count ? $to : "${instance}_$segment"}]
        lappend items [list ${instance}_r$segment $geometry [dict create r0 $node r1 $next]]
        set node $next
    }
    return $items
}

proc preamp::layout::capacitor {sizes key instance top bottom} {
    set size [orcalu::sizes::device $sizes $key]
    set cell [format "mim_%s_%s" [string map {. p} [dict get $size w]] [string map {. p} [dict get $size l]]]
    set geometry [orcalu::layout::mim $cell [dict get $size w] [dict get $size l]]
    return [list [list $instance $geometry [dict create c0 $top c1 $bottom]]]
}

# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

proc preamp::layout::groups {sizes} {
    set switch_fingers [dict get [orcalu::sizes::device $sizes switch_n] nf]

    # logic, switches and clamps
    set logic_n {}
    set logic_p {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set fingers [expr {(1 << $bit) * $switch_fingers}]
        lappend logic_n {*}[device $sizes switch_n swn$bit [dict create d pg g en$bit s gl$bit] $fingers]
        lappend logic_n {*}[device $sizes logic_n nbn$bit [dict create d enb$bit g pdb s ns$bit]]
        lappend logic_n {*}[device $sizes logic_n nan$bit [dict create d ns$bit g g$bit s vss]]
        lappend logic_n {*}[device $sizes logic_n ivn$bit [dict create d en$bit g enb$bit s vss]]
        lappend logic_p {*}[device $sizes switch_p swp$bit [dict create d pg g enb$bit s gl$bit] $fingers]
        lappend logic_p {*}[device $sizes sw_min_p pu$bit [dict create d gl$bit g en$bit s vdd]]
        lappend logic_p {*}[device $sizes logic_p nap$bit [dict create d enb$bit g g$bit s vdd]]
        lappend logic_p {*}[device $sizes logic_p nbp$bit [dict create d enb$bit g pdb s vdd]]
        lappend logic_p {*}[device $sizes logic_p ivp$bit [dict create d en$bit g enb$bit s vdd]]
    }
    lappend logic_n {*}[device $sizes logic_n pdin [dict create d pdb g pd s vss]]
    lappend logic_n {*}[device $sizes pd_delay pddn [dict create d pdd g pdb s vss]]
    foreach {instance net} {pdx x pdy y} {
        lappend logic_n {*}[device $sizes sw_min_n $instance [dict create d $net g pd s vss]]
    }
    lappend logic_n {*}[device $sizes sw_min_n pdvg [dict create d vg1 g pdd s vss]]
    # su is held by its clamp alone while pd and pdd fall at the wake, so it
    # leaves the clamp on the source side and its track lies in the channel
    # below the row, away from the tracks of pd and pdd: beside them it took
    # 10 fF from each and fell 96 mV below vss at ff_cold
    lappend logic_n {*}[device $sizes clamp_late suc [dict create d vss g pdd s su]]
    lappend logic_n {*}[device $sizes clamp_late pdnb [dict create d nb g pdd s vss]]
    lappend logic_p {*}[device $sizes logic_p pdip [dict create d pdb g pd s vdd]]
    lappend logic_p {*}[device $sizes sw_min_p pddp [dict create d pdd g pdb s vdd]]
    foreach {instance net} {pdpc pc pdpb pb pdpg pg} {
        lappend logic_p {*}[device $sizes sw_min_p $instance [dict create d $net g pdb s vdd]]
    }
    lappend logic_p {*}[device $sizes mpd mpd [dict create d rcx g pd s vdd]]
    lappend logic_p {*}[device $sizes su_switch sup [dict create d sut g pd s vdd]]
    lappend logic_p {*}[device $sizes su_pull sul [dict create d su g vss s sut]]

    # bias core, bias lines and input stage
    set bias_n {}
    lappend bias_n {*}[device $sizes core_ref cref [dict create d y g x s vss]]
    lappend bias_n {*}[device $sizes core_fol cfol [dict create d pc g y s cs]]
    lappend bias_n {*}[device $sizes core_sw csw [dict create d cs g pdb s x]]
    lappend bias_n {*}[device $sizes nb_diode nbd [dict create d nb s vss] "" 1]
    lappend bias_n {*}[device $sizes pb_feed pbf [dict create d pb g nb s vss]]
    lappend bias_n {*}[device $sizes su_kill suk [dict create d su g y s vss]]
    lappend bias_n {*}[device $sizes su_start sus [dict create d pc g su s vss]]
    lappend bias_n {*}[device $sizes m1 m1 [dict create d nd g vg1 s in]]
    lappend bias_n {*}[device $sizes m2 m2 [dict create d vg1 g in s vss]]
    lappend bias_n {*}[device $sizes mb1 mb1 [dict create d in g nb s vss]]
    lappend bias_n {*}[device $sizes mfs mfs [dict create d pg g nb s vss]]

    set bias_p {}
    lappend bias_p {*}[device $sizes core_pmos cpa [dict create d y g pc s vdd]]
    lappend bias_p {*}[device $sizes core_pmos cpb [dict create d pc s vdd] "" 1]
    lappend bias_p {*}[device $sizes nb_feed nbf [dict create d nb g pc s vdd]]
    lappend bias_p {*}[device $sizes pb_diode pbd [dict create d pb s vdd] "" 1]
    lappend bias_p {*}[device $sizes mbl mbl [dict create d nd g pb s vdd]]
    lappend bias_p {*}[device $sizes mp2 mp2 [dict create d vg1 g pb s vdd]]

    # follower in its own p-well, body on pg
    set mf [orcalu::sizes::device $sizes mf]
    set core [orcalu::layout::mos mf_core nfet [dict get $mf w] [dict get $mf l] [dict get $mf nf]]
    set island [list [list mf [orcalu::layout::island mf_island $core] [dict create d vdd g nd s pg]]]

    # passives
    set passives {}
    lappend passives {*}[resistor $sizes core_res rref x vss]
    lappend passives {*}[resistor $sizes rc rc rcx vg1]
    set caps {}
    lappend caps {*}[capacitor $sizes cnd cnd nd vdd]
    lappend caps {*}[capacitor $sizes core_cap cy y vss]

    # the capacitors of nb and cs sit in a row of their own beside the bias
    # rows, so the risers of nb and cs stay as short as their devices need:
    # in the row of the other capacitors the riser of nb ran beside those of
    # in and nd, and Zin at 1 MHz rose from 149 to 175 Ohm at ss_hot
    set bias_caps {}
    lappend bias_caps {*}[capacitor $sizes nb_cap cnb nb vss]
    lappend bias_caps {*}[capacitor $sizes cs_cap ccs cs vss]

    # mirror array, input units first
    set array {}
    for {set unit 0} {$unit < 16} {incr unit} {
        lappend array {*}[device $sizes unit md$unit [dict create d nd g pg s vdd]]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
            lappend array {*}[device $sizes unit mg${bit}_$unit [dict create d out g gl$bit s vdd]]
        }
    }

    return [list \
        [list n $logic_n] [list p $logic_p] [list n $bias_n] [list x $bias_caps] [list x $island] \
        [list p $bias_p] [list x $passives] [list x $caps] [list p $array]]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc preamp::layout::main {root folder} {
    variable row_width
    variable tap_pitch
    variable pins

    # a kit that Magic could not load leaves it on its own minimum technology
    set technology [tech name]
    if {$technology ne "sky130A"} {
        error "Magic loaded the technology $technology, not sky130A"
    }
    set sizes [dict get [orcalu::sizes::read [file join $root build preamp sizes.tcl]] sizes]

    drc off
    snap internal
    file mkdir $folder
    cd $folder
    set rows [orcalu::layout::rows [groups $sizes] $row_width $tap_pitch]
    set result [orcalu::layout::route preamp $rows $pins]
    load preamp
    select top cell
    expand
    gds write preamp.gds
    puts "orcalu layout: [format %.1f [dict get $result width]] um by [format %.1f [dict get $result height]] um, [dict get $result rows] rows"
}
