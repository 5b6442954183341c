# =============================================================================
# layout.tcl   Magic layout primitives for SKY130 blocks
# =============================================================================

# Sourced inside Magic.  Coordinates are in um; every shape is snapped to the
# 5 nm grid.  A device cell is drawn with its source strap along the bottom,
# its drain strap along the top and its gate pad at the left, all on metal1,
# so rows of devices can be joined from routing channels above and below.

namespace eval orcalu::layout {
    variable rules {
        sd          0.29
        contact     0.17
        contact_in  0.06
        li_over     0.08
        m1_wide     0.23
        gate_ext    0.15
        bar         0.33
        strap       0.30
        strap_gap   0.20
        pad         0.40
        pad_gap     0.25
        well_over   0.18
    }
    variable cells {}
}

proc orcalu::layout::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc orcalu::layout::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# box values takes internal units of 5 nm and, unlike box, prints nothing
proc orcalu::layout::rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [expr {round($value / 0.005)}]
    }
    box values {*}$coords
    paint $layer
}

# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------

# A via centred on x y with its two metals around it.  Sizes follow the
# kit's minimum cuts with enclosures rounded up.
proc orcalu::layout::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic draws a via type as the cut with its enclosure, so each is painted
# at the kit's minimum via width.  Pads are as long as the metal they sit on
# is wide (straps 0.3 um, stubs 0.2 um, tracks and risers 0.4 um), so no
# pad leaves a notch beside its wire.
proc orcalu::layout::via {kind x y} {
    switch -- $kind {
        via1 {
            square via1 $x $y 0.13
            rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
        via2 {
            square via2 $x $y 0.14
            rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            square metal3 $x $y 0.2
        }
        via3 {
            square via3 $x $y 0.16
            square metal3 $x $y 0.2
            square metal4 $x $y 0.2
        }
        default {
            error "unknown via '$kind'"
        }
    }
}

# -----------------------------------------------------------------------------
# MOS device cell
# -----------------------------------------------------------------------------

# Draws nf fingers of width w and length l.  Columns alternate source and
# drain from the left; sources run down to the bottom strap and drains up to
# the top strap.  The gates are joined by a poly bar above the diffusion
# with one contact at its left end.  With diode set, the gate pad is tied to
# the drain strap.  Returns the geometry of the cell.
proc orcalu::layout::mos {name type w l nf {diode 0}} {
    variable cells
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    if {$type ni {nfet pfet}} {
        error "mos $name: unknown type '$type'"
    }
    set diff [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    set diffc [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]

    set sd [rule sd]
    set contact [rule contact]
    set inset [rule contact_in]
    set strap [rule strap]
    set gap [rule strap_gap]
    set pad [rule pad]
    set pad_gap [rule pad_gap]

    load $name -silent
    box values 0 0 0 0

    set x0 [expr {$pad + $pad_gap + 0.3}]
    set y0 [expr {$strap + $gap}]
    set width [expr {$nf * $l + ($nf + 1) * $sd}]
    set x1 [expr {$x0 + $width}]
    set y1 [expr {$y0 + $w}]
    rect $diff $x0 $y0 $x1 $y1

    # gates and the poly bar
    set bar_lo [expr {$y1 + [rule gate_ext]}]
    set bar_hi [expr {$bar_lo + [rule bar]}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set gx [expr {$x0 + $sd + $finger * ($l + $sd)}]
        rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] $bar_hi
    }
    set bar_x0 [expr {$x0 - $pad_gap - $pad}]
    rect poly $bar_x0 $bar_lo [expr {$x0 + $sd + ($nf - 1) * ($l + $sd) + $l}] $bar_hi

    # gate contact at the bar's left end
    set gcx [expr {$bar_x0 + $pad / 2.0}]
    set gcy [expr {($bar_lo + $bar_hi) / 2.0}]
    square polycont $gcx $gcy 0.085
    rect locali [expr {$gcx - 0.165}] [expr {$gcy - 0.085}] [expr {$gcx + 0.165}] [expr {$gcy + 0.085}]
    square viali $gcx $gcy 0.085
    # the gate pad runs right up to the first drain column
    set pad_right [expr {$x0 + $l + 1.5 * $sd - 0.265}]
    rect metal1 0.1 [expr {$gcy - 0.145}] $pad_right [expr {$gcy + 0.145}]

    # source and drain columns
    set top [expr {$bar_hi + $gap}]
    set drain_lo $top
    set drain_hi [expr {$top + $strap}]
    for {set column 0} {$column <= $nf} {incr column} {
        set cx [expr {$x0 + $column * ($l + $sd) + $sd / 2.0}]
        rect $diffc [expr {$cx - $contact / 2.0}] [expr {$y0 + $inset}] [expr {$cx + $contact / 2.0}] [expr {$y1 - $inset}]
        rect locali [expr {$cx - $contact / 2.0}] [expr {$y0 + $inset - [rule li_over]}] [expr {$cx + $contact / 2.0}] [expr {$y1 - $inset + [rule li_over]}]
        rect viali [expr {$cx - $contact / 2.0}] [expr {$y0 + $inset}] [expr {$cx + $contact / 2.0}] [expr {$y1 - $inset}]
        if {$column % 2 == 0} {
            rect metal1 [expr {$cx - [rule m1_wide] / 2.0}] 0 [expr {$cx + [rule m1_wide] / 2.0}] $y1
        } else {
            rect metal1 [expr {$cx - [rule m1_wide] / 2.0}] $y0 [expr {$cx + [rule m1_wide] / 2.0}] $drain_hi
        }
    }
    set left [expr {$x0 + $sd / 2.0 - [rule m1_wide] / 2.0}]
    if {$diode} {
        rect metal1 [expr {$gcx - 0.145}] $gcy [expr {$gcx + 0.145}] $drain_hi
        rect metal1 [expr {$gcx - 0.145}] $drain_lo $left $drain_hi
    }

    # the source strap runs the cell's width, and a cell is wide enough for
    # three stubs, so a channel always finds room
    set cell_w [expr {max($x1 + 0.2, 3.2)}]
    rect metal1 0.1 0 [expr {$cell_w - 0.1}] $strap
    rect metal1 $left $drain_lo [expr {$cell_w - 0.1}] $drain_hi
    # the well spans the cell, so wells of unequal devices abut evenly
    if {$type eq "pfet"} {
        rect nwell 0 0 $cell_w $drain_hi
    }

    set terms [dict create \
        s [list metal1 [list 0.1 0 [expr {$cell_w - 0.1}] $strap] bottom] \
        d [list metal1 [list $left $drain_lo [expr {$cell_w - 0.1}] $drain_hi] top]]
    if {!$diode} {
        dict set terms g [list metal1 [list 0.1 [expr {$gcy - 0.145}] \
            $pad_right [expr {$gcy + 0.145}]] top]
    }
    return [finish $name $cell_w $drain_hi $terms [expr {$type eq "pfet"}]]
}

# Sets the cell's bounding box so that it is placed by its origin, saves it
# and records its geometry.
proc orcalu::layout::finish {name width height terms well {x0 0} {y0 0}} {
    variable cells
    set box {}
    foreach value [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] {
        lappend box [expr {round($value / 0.005)}]
    }
    property FIXED_BBOX $box
    save $name
    set geometry [dict create name $name width [snap $width] height [snap $height] \
        terms $terms well $well]
    dict set cells $name $geometry
    return $geometry
}

# -----------------------------------------------------------------------------
# Tap cell
# -----------------------------------------------------------------------------

# A substrate tap (type nfet, to vss) or a well tap (type pfet, to vdd) as a
# column as tall as the devices of its row, with its strap along the bottom.
proc orcalu::layout::tap {name type height} {
    variable cells
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    set tap [expr {$type eq "nfet" ? "psubdiff" : "nsubdiff"}]
    set tapc [expr {$type eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]
    set strap [rule strap]
    set y0 [expr {$strap + [rule strap_gap]}]
    set y1 [expr {$y0 + $height}]

    load $name -silent
    box values 0 0 0 0
    rect $tap 0.3 $y0 0.71 $y1
    rect $tapc 0.42 [expr {$y0 + 0.12}] 0.59 [expr {$y1 - 0.12}]
    rect locali 0.42 [expr {$y0 + 0.04}] 0.59 [expr {$y1 - 0.04}]
    rect viali 0.42 [expr {$y0 + 0.12}] 0.59 [expr {$y1 - 0.12}]
    rect metal1 0.39 0 0.62 [expr {$y1 - 0.06}]
    set width 2.4
    rect metal1 0.1 0 [expr {$width - 0.1}] $strap
    if {$type eq "pfet"} {
        rect nwell 0 0 $width [expr {$y1 + [rule well_over]}]
    }
    set terms [dict create b [list metal1 [list 0.1 0 [expr {$width - 0.1}] $strap] bottom]]
    return [finish $name $width $y1 $terms [expr {$type eq "pfet"}]]
}

# -----------------------------------------------------------------------------
# High-resistance poly segment
# -----------------------------------------------------------------------------

# A straight res_high_po of width w and length l, lying along x, with its
# heads contacted to metal1 pads that face up.  The head geometry is that of
# the kit's own generator for a 0.35 um resistor.
proc orcalu::layout::resistor {name w l} {
    variable cells
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    set head 2.16
    set y0 0.6
    set y1 [expr {$y0 + $w}]
    set x0 0.3
    # Magic extracts the body 0.16 um longer than the drawn high-res layer
    set xa [expr {$x0 + $head}]
    set xb [expr {$xa + $l - 0.16}]
    set x1 [expr {$xb + $head}]

    load $name -silent
    box values 0 0 0 0
    rect xpolycontact $x0 $y0 $xa $y1
    rect ppolyres $xa $y0 $xb $y1
    rect xpolycontact $xb $y0 $x1 $y1
    set yc [expr {($y0 + $y1) / 2.0}]
    foreach {a b} [list $x0 $xa $xb $x1] {
        rect viali [expr {$a + 0.085}] [expr {$yc - 0.095}] [expr {$b - 0.085}] [expr {$yc + 0.095}]
        rect metal1 [expr {$a + 0.025}] [expr {$yc - 0.125}] [expr {$b - 0.025}] [expr {$y1 + 0.9}]
    }
    set top [expr {$y1 + 0.9}]
    set terms [dict create \
        r0 [list metal1 [list [expr {$x0 + 0.06}] [expr {$top - 0.4}] [expr {$xa - 0.06}] $top] top] \
        r1 [list metal1 [list [expr {$xb + 0.06}] [expr {$top - 0.4}] [expr {$x1 - 0.06}] $top] top]]
    return [finish $name [expr {$x1 + 0.3}] $top $terms 0]
}

# -----------------------------------------------------------------------------
# MIM capacitor
# -----------------------------------------------------------------------------

# The kit's generator draws the capacitor, with its bottom plate on metal3
# and both plates brought to metal4.  Here the top plate leaves by a metal4
# tab to a metal2 pad above the capacitor and the bottom plate drops to a
# metal2 pad below it.
proc orcalu::layout::mim {name w l} {
    variable cells
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l nx 1 ny 1 bconnect 0 tconnect 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    select top cell
    lassign [box values] llx lly urx ury
    set llx [expr {$llx * 0.005}]
    set lly [expr {$lly * 0.005}]
    set urx [expr {$urx * 0.005}]
    set ury [expr {$ury * 0.005}]
    set cx [expr {($llx + $urx) / 2.0}]

    # bottom plate: a metal3 tab below the plate, down to metal2
    rect metal3 [expr {$cx - 0.3}] [expr {$lly - 1.0}] [expr {$cx + 0.3}] [expr {$lly + 0.1}]
    via via2 $cx [expr {$lly - 0.7}]
    rect metal2 [expr {$cx - 0.2}] [expr {$lly - 1.5}] [expr {$cx + 0.2}] [expr {$lly - 0.7}]

    # top plate: a metal4 tab up past the plate, down to metal2
    set tx [expr {$llx + 2.0}]
    rect metal4 [expr {$tx - 0.3}] [expr {$ury - 2.0}] [expr {$tx + 0.3}] [expr {$ury + 1.9}]
    via via3 $tx [expr {$ury + 1.6}]
    via via2 $tx [expr {$ury + 1.6}]
    square metal3 $tx [expr {$ury + 1.6}] 0.25
    square metal4 $tx [expr {$ury + 1.6}] 0.3
    rect metal2 [expr {$tx - 0.2}] [expr {$ury + 1.4}] [expr {$tx + 0.2}] [expr {$ury + 2.3}]

    set x0 [expr {$llx - 1.0}]
    set y0 [expr {$lly - 1.5}]
    set width [expr {$urx + 1.0 - $x0}]
    set height [expr {$ury + 2.3 - $y0}]
    set terms [dict create \
        c0 [list metal2 [list [expr {$tx - 0.2 - $x0}] [expr {$height - 0.4}] [expr {$tx + 0.2 - $x0}] $height] top] \
        c1 [list metal2 [list [expr {$cx - 0.2 - $x0}] 0 [expr {$cx + 0.2 - $x0}] 0.4] bottom]]
    return [finish $name $width $height $terms 0 $x0 $y0]
}

# -----------------------------------------------------------------------------
# Isolated p-well
# -----------------------------------------------------------------------------

# An nfet in its own p-well inside deep n-well, with its body tied to its
# source strap by a p-tap beside it.  The n-well ring is tapped and tied to
# the drain strap, which must be on vdd.  A margin of 4.6 um keeps every
# other n-well of the block clear of the deep n-well.
proc orcalu::layout::island {name device} {
    variable cells
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    set margin 4.6
    set ring 2.0
    set gap 1.2
    set tap [tap ${name}_tap nfet 2.0]

    set inner_w [expr {[dict get $device width] + [dict get $tap width]}]
    set inner_h [dict get $device height]
    set dx0 [expr {$margin + $ring + $gap}]
    set dy0 [expr {$margin + $ring + $gap}]

    load $name -silent
    box values 0 0 0 0
    box position [snap $dx0]um [snap $dy0]um
    getcell [dict get $device name]
    box position [snap [expr {$dx0 + [dict get $device width]}]]um [snap $dy0]um
    getcell [dict get $tap name]
    set seam [expr {$dx0 + [dict get $device width]}]
    rect metal1 [expr {$seam - 0.3}] $dy0 [expr {$seam + 0.3}] [expr {$dy0 + [rule strap]}]

    # deep n-well and its tapped ring
    set x0 [expr {$margin + 0.4}]
    set y0 [expr {$margin + 0.4}]
    set x1 [expr {$dx0 + $inner_w + $gap + $ring - 0.4}]
    set y1 [expr {$dy0 + $inner_h + $gap + $ring - 0.4}]
    rect dnwell $x0 $y0 $x1 $y1
    set ox0 $margin
    set oy0 $margin
    set ox1 [expr {$x1 + 0.4}]
    set oy1 [expr {$y1 + 0.4}]
    rect nwell $ox0 $oy0 $ox1 [expr {$oy0 + $ring}]
    rect nwell $ox0 [expr {$oy1 - $ring}] $ox1 $oy1
    rect nwell $ox0 $oy0 [expr {$ox0 + $ring}] $oy1
    rect nwell [expr {$ox1 - $ring}] $oy0 $ox1 $oy1

    # ring tap along the top, tied down to the drain strap
    set ty0 [expr {$oy1 - $ring + 0.7}]
    set ty1 [expr {$ty0 + 0.41}]
    rect nsubdiff [expr {$ox0 + 0.7}] $ty0 [expr {$ox1 - 0.7}] $ty1
    rect nsubdiffcont [expr {$ox0 + 0.82}] [expr {$ty0 + 0.12}] [expr {$ox1 - 0.82}] [expr {$ty1 - 0.12}]
    rect locali [expr {$ox0 + 0.74}] [expr {$ty0 + 0.12}] [expr {$ox1 - 0.74}] [expr {$ty1 - 0.12}]
    rect viali [expr {$ox0 + 0.82}] [expr {$ty0 + 0.12}] [expr {$ox1 - 0.82}] [expr {$ty1 - 0.12}]
    rect metal1 [expr {$ox0 + 0.76}] [expr {$ty0 + 0.06}] [expr {$ox1 - 0.76}] [expr {$ty1 - 0.06}]
    set drain [lindex [dict get $device terms d] 1]
    set dx [expr {$dx0 + [lindex $drain 2] - 0.3}]
    rect metal1 [expr {$dx - 0.15}] [expr {$dy0 + [lindex $drain 1]}] [expr {$dx + 0.15}] [expr {$ty0 + 0.2}]

    set width [expr {$ox1 + $margin}]
    set height [expr {$oy1 + $margin}]
    set terms {}
    dict for {term spec} [dict get $device terms] {
        lassign $spec layer box side
        lassign $box bx0 by0 bx1 by1
        if {$term eq "s"} {
            set bx1 [expr {$bx1 + [dict get $tap width]}]
        }
        dict set terms $term [list $layer [list [expr {$bx0 + $dx0}] [expr {$by0 + $dy0}] \
            [expr {$bx1 + $dx0}] [expr {$by1 + $dy0}]] $side]
    }
    return [finish $name $width $height $terms 0]
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

# A group is {kind items}, kind n or p for device rows (tapped to vss or
# vdd) or x for rows without taps.  An item is {instance geometry nets},
# nets mapping each terminal to its net.  Groups are cut into rows no wider
# than width, with a tap at the start of a row and after every tap_pitch.
proc orcalu::layout::tap_item {kind number} {
    set geometry [tap tap_$kind [expr {$kind eq "n" ? "nfet" : "pfet"}] 2.0]
    return [list tap$number $geometry [dict create b [expr {$kind eq "n" ? "vss" : "vdd"}]]]
}

proc orcalu::layout::rows {groups width tap_pitch} {
    set rows {}
    set taps 0
    foreach group $groups {
        lassign $group kind items
        set row {}
        set used 0.0
        set since 0.0
        foreach item $items {
            set item_w [dict get [lindex $item 1] width]
            if {$used > 0 && $used + $item_w > $width} {
                if {$kind ne "x"} {
                    lappend row [tap_item $kind [incr taps]]
                }
                lappend rows [list $kind $row]
                set row {}
                set used 0.0
            }
            if {$kind ne "x" && ($used == 0 || $since + $item_w > $tap_pitch)} {
                set tap [tap_item $kind [incr taps]]
                lappend row $tap
                set used [expr {$used + [dict get [lindex $tap 1] width]}]
                set since 0.0
            }
            lappend row $item
            set used [expr {$used + $item_w}]
            set since [expr {$since + $item_w}]
        }
        if {[llength $row]} {
            if {$kind ne "x"} {
                lappend row [tap_item $kind [incr taps]]
            }
            lappend rows [list $kind $row]
        }
    }
    return $rows
}

# -----------------------------------------------------------------------------
# Channel router
# -----------------------------------------------------------------------------

# Places the rows bottom up with a routing channel below, between and above
# them, and joins every net.  A terminal drops a metal2 stub into the channel
# on its side, where each net has one metal3 track; a net found in more than
# one channel, or on a pin, gets a metal4 riser right of the rows that joins
# its tracks.  Pins are labelled on their risers at the top edge.
proc orcalu::layout::route {top rows pins} {
    variable cells
    set pitch   0.9
    set margin  0.8
    set spacing 0.6
    set riser_pitch 1.2

    # stubs by channel
    set count [llength $rows]
    set stubs [dict create]
    for {set channel 0} {$channel <= $count} {incr channel} {
        dict set stubs $channel {}
    }
    set widths {}
    set row_index 0
    foreach row $rows {
        lassign $row kind items
        set x 0.0
        set placed {}
        foreach item $items {
            lassign $item instance geometry nets
            dict for {term net} $nets {
                if {![dict exists $geometry terms $term]} {
                    error "route: $instance has no terminal '$term'"
                }
                lassign [dict get $geometry terms $term] layer box side
                set channel [expr {$side eq "top" ? $row_index + 1 : $row_index}]
                dict lappend stubs $channel [dict create net $net row $row_index \
                    x0 [expr {$x + [lindex $box 0]}] x1 [expr {$x + [lindex $box 2]}] \
                    y0 [lindex $box 1] y1 [lindex $box 3] layer $layer side $side]
            }
            lappend placed [list $instance $geometry $x]
            set x [expr {$x + [dict get $geometry width]}]
        }
        lappend widths $x
        lset rows $row_index [list $kind $placed]
        incr row_index
    }

    # tracks and channel heights
    set tracks [dict create]
    set heights {}
    set channels_of [dict create]
    dict for {channel list} $stubs {
        set nets {}
        foreach stub $list {
            set net [dict get $stub net]
            if {$net ni $nets} {
                lappend nets $net
            }
            if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} {
                dict lappend channels_of $net $channel
            }
        }
        dict set tracks $channel $nets
        lappend heights [expr {max(1.8, 2 * $margin + max(0, [llength $nets] - 1) * $pitch)}]
    }

    # row and channel positions
    set channel_y {}
    set row_y {}
    set y 0.0
    for {set index 0} {$index < $count} {incr index} {
        lappend channel_y $y
        set y [expr {$y + [lindex $heights $index]}]
        lappend row_y $y
        set tallest 0.0
        foreach placed [lindex $rows $index 1] {
            set tallest [expr {max($tallest, [dict get [lindex $placed 1] height])}]
        }
        set y [expr {$y + $tallest}]
    }
    lappend channel_y $y
    set top_y [expr {$y + [lindex $heights $count]}]

    # risers
    set right [expr {[tcl::mathfunc::max {*}$widths] + 1.5}]
    set risers [dict create]
    set next $right
    foreach net [lsort [dict keys $channels_of]] {
        if {[llength [dict get $channels_of $net]] > 1 || $net in $pins} {
            dict set risers $net $next
            set next [expr {$next + $riser_pitch}]
        }
    }
    foreach pin $pins {
        if {![dict exists $risers $pin]} {
            error "route: pin $pin is on no terminal"
        }
    }

    load $top -silent
    box values 0 0 0 0

    # instances
    for {set index 0} {$index < $count} {incr index} {
        foreach placed [lindex $rows $index 1] {
            lassign $placed instance geometry x
            box position [snap $x]um [snap [lindex $row_y $index]]um
            getcell [dict get $geometry name]
            identify $instance
        }
    }

    # stubs and tracks
    set spans [dict create]
    dict for {channel list} $stubs {
        set order [lsort -real -index 1 [lmap stub $list {
            list $stub [expr {[dict get $stub x1] - 0.2}]
        }]]
        set last -1e9
        set names [dict get $tracks $channel]
        foreach entry $order {
            set stub [lindex $entry 0]
            set low [expr {[dict get $stub x0] + 0.2}]
            set high [lindex $entry 1]
            set x [expr {max($low, $last + $spacing)}]
            if {$x > $high + 1e-6} {
                set near {}
                foreach other $list {
                    if {[dict get $other x1] > $low - 2 && [dict get $other x0] < $high + 2} {
                        lappend near [format "%s(row %d, %.2f..%.2f)" [dict get $other net] \
                            [dict get $other row] [dict get $other x0] [dict get $other x1]]
                    }
                }
                error "route: no room for the stub of [dict get $stub net] in channel $channel near x [format %.2f $low], beside [join $near {, }]"
            }
            set x [snap $x]
            set last $x
            set net [dict get $stub net]
            set track_y [expr {[lindex $channel_y $channel] + $margin + [lsearch $names $net] * $pitch}]
            set base [lindex $row_y [dict get $stub row]]
            set term_y [expr {$base + ([dict get $stub y0] + [dict get $stub y1]) / 2.0}]
            if {[dict get $stub layer] eq "metal1"} {
                via via1 $x $term_y
            }
            rect metal2 [expr {$x - 0.1}] [expr {min($term_y, $track_y)}] [expr {$x + 0.1}] [expr {max($term_y, $track_y)}]
            via via2 $x $track_y
            dict lappend spans "$channel $net" $x
        }
    }
    dict for {key xs} $spans {
        lassign $key channel net
        set track_y [expr {[lindex $channel_y $channel] + $margin + [lsearch [dict get $tracks $channel] $net] * $pitch}]
        if {[dict exists $risers $net]} {
            lappend xs [dict get $risers $net]
            via via3 [dict get $risers $net] $track_y
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$track_y - 0.2}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$track_y + 0.2}]
    }

    # risers and pins
    dict for {net x} $risers {
        set ys {}
        foreach channel [dict get $channels_of $net] {
            lappend ys [expr {[lindex $channel_y $channel] + $margin + [lsearch [dict get $tracks $channel] $net] * $pitch}]
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [expr {$net in $pins ? $top_y : [tcl::mathfunc::max {*}$ys]}]
        rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
        if {$net in $pins} {
            rect metal4 [expr {$x - 0.2}] [expr {$top_y - 0.5}] [expr {$x + 0.2}] [expr {$top_y + 0.25}]
            box values [expr {round(($x - 0.2) / 0.005)}] [expr {round(($top_y - 0.5) / 0.005)}] \
                [expr {round(($x + 0.2) / 0.005)}] [expr {round(($top_y + 0.25) / 0.005)}]
            label $net FreeSans 0.3 0 0 0 c metal4
            port make [expr {[lsearch $pins $net] + 1}]
        }
    }
    save $top
    return [dict create width $next height $top_y rows $count risers [dict size $risers]]
}
