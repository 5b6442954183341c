# =============================================================================
# size.tcl   first-cut sizing of the charge preamplifier
# =============================================================================

# Closed-form equations on a few stated constants, which the device tables
# replace once they exist.  The constants were read off ngspice operating
# points of one 2 um finger at tt (diode-connected, L 1 um), fitted to the
# EKV interpolation gm/ID = 2 / (n Ut (1 + sqrt(1 + 4 IC))).

namespace eval preamp::size {
    variable finger [expr {double([dict get $orcalu::grid::settings finger_width])}]
    variable ut     0.02585

    # -------------------------------------------------------------------------
    # Stated constants (tt, 27 C)
    # -------------------------------------------------------------------------
    variable device {
        nfet {n 1.49 ispec 1.00e-6 vt 0.62 va_per_um 10.0 cox 8.9e-15 gamma 0.45 phi2 0.8}
        pfet {n 1.50 ispec 0.25e-6 vt 1.00 va_per_um 14.0 cox 8.9e-15}
    }
    variable res_sheet   325.0
    variable res_head    716.0
    variable res_width   0.35
    variable res_weff    0.327
    variable res_dl      0.247
    variable mim_density 2.0e-15
    variable follower_gain 0.85
    variable vdd         1.80

    # -------------------------------------------------------------------------
    # Targets of spec.tcl and the ranges the generators draw
    # -------------------------------------------------------------------------
    variable targets {
        detector_pf     {min 1     max 100   unit pF}
        peak_ua         {min 10    max 5000  unit uA}
        core_ua         {min 0.5   max 5     unit uA}
        i1_ua           {min 5     max 100   unit uA}
        mirror_rest_ua  {min 0.5   max 20    unit uA}
        p2_ua           {min 1     max 50    unit uA}
        follower_ua     {min 0.5   max 50    unit uA}
        unit_wl         {min 1     max 32    unit {}}
        unit_l          {min 0.15  max 4     unit um  grid 0.005}
        input_units     {min 16    max 16    unit {}  integer 1 why "code 16 at unity gain fixes it"}
        bits            {min 6     max 6     unit {}  integer 1 why "the mirror has six binary groups"}
    }

    # drawn limits of derived devices: the kit's smallest MIM and
    # res_high_po, and a MIM no wider than a layout row
    variable mim_side {2.0 70.0}
    variable res_min_l 0.5

    # Switches, start-up and logic have no figure read from a table, so
    # they alone may use fingers of another width than the tables hold.
    variable untabled {
        core_sw mpd switch_n switch_p
        su_switch su_pull su_kill su_start clamp_late pd_delay
        sw_min_n sw_min_p logic_n logic_p
    }

    # predicted figures held against rows of the limits file
    variable rows {
        zin_1mhz     zin_1mhz_ohm
        gain_code16  gain_code16
        idd_active   idd_active_ua
    }
}

proc preamp::size::param {kind key} {
    variable device
    return [dict get $device $kind $key]
}

# inversion coefficient of a device carrying current through w/l squares
proc preamp::size::ic {kind current squares} {
    return [expr {$current / ([param $kind ispec] * $squares)}]
}

proc preamp::size::gm_id {kind ic} {
    variable ut
    return [expr {2.0 / ([param $kind n] * $ut * (1.0 + sqrt(1.0 + 4.0 * $ic)))}]
}

# gate-source voltage above threshold for a given inversion coefficient
proc preamp::size::vov {kind ic} {
    variable ut
    return [expr {2.0 * [param $kind n] * $ut * log(exp(sqrt($ic)) - 1.0)}]
}

proc preamp::size::vdsat {kind ic} {
    variable ut
    return [expr {2.0 * $ut * sqrt($ic) + 4.0 * $ut}]
}

proc preamp::size::squares {device} {
    variable finger
    return [expr {[dict get $device nf] * [dict get $device w] / [dict get $device l]}]
}

# res_high_po of 0.35 um: body of the effective width plus both heads
proc preamp::size::resistor_length {ohms} {
    variable res_sheet
    variable res_head
    variable res_weff
    variable res_dl
    return [orcalu::sizes::snap [expr {($ohms - $res_head) * $res_weff / $res_sheet - $res_dl}]]
}

proc preamp::size::resistance {device} {
    variable res_sheet
    variable res_head
    variable res_weff
    variable res_dl
    set count [expr {[dict exists $device count] ? [dict get $device count] : 1}]
    return [expr {$count * ($res_sheet * ([dict get $device l] + $res_dl) / $res_weff + $res_head)}]
}

proc preamp::size::mos {kind l nf {w ""}} {
    variable finger
    if {$w eq ""} {
        set w $finger
    }
    return [dict create kind $kind w $w l $l nf $nf]
}

proc preamp::size::fingers {value} {
    return [expr {max(1, int(round($value)))}]
}

# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------

proc preamp::size::run {spec} {
    variable finger
    variable res_width
    variable mim_density
    variable follower_gain

    foreach key {core_ua i1_ua mirror_rest_ua p2_ua follower_ua unit_wl unit_l input_units} {
        set $key [dict get $spec $key]
    }
    set core     [expr {$core_ua * 1e-6}]
    set i1       [expr {$i1_ua * 1e-6}]
    set rest     [expr {$mirror_rest_ua * 1e-6}]
    set bleed    [expr {$i1 - $rest}]
    set p2       [expr {$p2_ua * 1e-6}]
    set follower [expr {$follower_ua * 1e-6}]
    if {$bleed <= 0} {
        error "mirror_rest_ua = $mirror_rest_ua must be below i1_ua = $i1_ua, as the bleed carries their difference"
    }

    # mirror unit of W/L at least unit_wl
    set unit_nf [expr {int(ceil($unit_wl * $unit_l / $finger - 1e-9))}]
    dict set sizes unit [mos pfet $unit_l $unit_nf]

    # bias core: VGS of a deep weak-inversion reference over a resistor
    set core_ic 0.0125
    set ref_l 0.5
    set ref_nf [fingers [expr {$core / ([param nfet ispec] * $core_ic) * $ref_l / $finger}]]
    dict set sizes core_ref [mos nfet $ref_l $ref_nf]
    set vx [expr {[param nfet vt] + [vov nfet [ic nfet $core [expr {$ref_nf * $finger / $ref_l}]]]}]
    set r_core [expr {$vx / $core}]
    set segments 9
    set seg_l [resistor_length [expr {$r_core / $segments}]]
    dict set sizes core_res [dict create kind res w $res_width l $seg_l count $segments]
    dict set sizes core_fol [mos nfet 1 2]
    dict set sizes core_sw  [mos nfet 0.15 1]
    set pmos_ic 0.05
    set core_pmos_nf [fingers [expr {$core / ([param pfet ispec] * $pmos_ic) * 0.5 / $finger}]]
    dict set sizes core_pmos [mos pfet 0.5 $core_pmos_nf]
    dict set sizes core_cap [dict create kind cap w 14 l 14]

    # Bias lines are ratioed from one branch at equal length.  The rest
    # current of the mirror input is the small difference of I1 and the
    # bleed, so the bleed's reference branch runs at pb_gain times the core
    # current, which quarters its area-driven mismatch.
    dict set sizes nb_feed  [mos pfet 0.5 $core_pmos_nf]
    set nb_nf 2
    set pb_gain 4
    set pb_nf [expr {4 * $pb_gain}]
    set nb_line $core
    set pb_line [expr {$pb_gain * $core}]
    dict set sizes nb_diode [mos nfet 1 $nb_nf]
    dict set sizes pb_feed  [mos nfet 1 [expr {$pb_gain * $nb_nf}]]
    dict set sizes pb_diode [mos pfet 2 $pb_nf]
    dict set sizes mb1 [mos nfet 1 [fingers [expr {$nb_nf * $i1 / $nb_line}]]]
    dict set sizes mfs [mos nfet 1 [fingers [expr {$nb_nf * $follower / $nb_line}]]]
    dict set sizes mbl [mos pfet 2 [fingers [expr {$pb_nf * $bleed / $pb_line}]]]
    dict set sizes mp2 [mos pfet 2 [fingers [expr {$pb_nf * $p2 / $pb_line}]]]

    # input stage and regulator
    dict set sizes m1  [mos nfet 0.25 4]
    dict set sizes m2  [mos nfet 0.5 20]
    dict set sizes mpd [mos pfet 0.15 1]
    dict set sizes rc  [dict create kind res w $res_width l 33 count 6]

    # follower and the nd capacitor from the damping rule at code 16
    dict set sizes mf [mos nfet 0.5 16]
    set unit [dict get $sizes unit]
    set unit_area [expr {[dict get $unit nf] * $finger * [dict get $unit l]}]
    set cpg [expr {2 * $input_units * $unit_area * [param pfet cox] * 2.0 / 3.0}]
    set gm_md [expr {$rest * [gm_id pfet [ic pfet [expr {$rest / $input_units}] [squares $unit]]]}]
    set gm_mf [expr {$follower * [gm_id nfet [ic nfet $follower [squares [dict get $sizes mf]]]]}]
    set c_nd [expr {1.7 * $follower_gain * $gm_md * $cpg / $gm_mf}]
    set side [orcalu::sizes::snap [expr {sqrt($c_nd / $mim_density)}]]
    dict set sizes cnd [dict create kind cap w $side l $side]

    # switches scale with their group, one finger a unit
    dict set sizes switch_n [mos nfet 0.15 1]
    dict set sizes switch_p [mos pfet 0.15 1]

    # start-up, clamps and logic.  The start-up pull-up is one pfet at 20 um,
    # near the longest length the kit's pfet models cover (20.2 um), with
    # its gate at vss behind a short switch, so pd's edges do not move its
    # channel charge and no node of the start-up floats above vdd.  su, nb
    # and vg1 are clamped from pdd, pd delayed through pdb and a slow
    # inverter, so at the wake each clamp holds its net while pd's edge
    # couples into it through the switch and the wiring, and lets go a few
    # nanoseconds after pd has fallen.  The capacitor on nb keeps the line
    # above vss when pc falls as the bias core starts, and the one on cs
    # keeps that node above vss when xcsw turns off into the sleep.
    dict set sizes su_switch  [mos pfet 1 1 0.42]
    dict set sizes su_pull    [mos pfet 20 1 0.42]
    dict set sizes su_kill    [mos nfet 1 2]
    dict set sizes su_start   [mos nfet 1 1 0.42]
    dict set sizes clamp_late [mos nfet 0.15 1]
    dict set sizes pd_delay   [mos nfet 1 1 0.42]
    dict set sizes sw_min_n   [mos nfet 0.15 1 0.42]
    dict set sizes sw_min_p   [mos pfet 0.15 1 0.42]
    dict set sizes logic_n    [mos nfet 0.15 1 0.42]
    dict set sizes logic_p    [mos pfet 0.15 1 0.84]
    dict set sizes nb_cap     [dict create kind cap w 12.5 l 12.5]
    dict set sizes cs_cap     [dict create kind cap w 4 l 4]

    drawn $sizes
    set bias [dict create core $core i1 $i1 bleed $bleed rest $rest p2 $p2 follower $follower]
    set predicted [predict $sizes $bias $spec $vx $r_core $cpg $c_nd $gm_md $gm_mf]
    return [dict create sizes $sizes bias $bias predicted $predicted]
}

# -----------------------------------------------------------------------------
# Predicted figures at tt
# -----------------------------------------------------------------------------

proc preamp::size::predict {sizes bias spec vx r_core cpg c_nd gm_md gm_mf} {
    variable follower_gain
    variable vdd
    dict with bias {}
    set bits [dict get $spec bits]
    set units [dict get $spec input_units]

    set m1 [dict get $sizes m1]
    set m2 [dict get $sizes m2]
    set gm1 [expr {$i1 * [gm_id nfet [ic nfet $i1 [squares $m1]]]}]
    set ro1 [expr {[param nfet va_per_um] * [dict get $m1 l] / $i1}]
    set gmb1 [expr {0.2 * $gm1}]
    set rc_device [dict get $sizes rc]
    set rc [resistance $rc_device]
    set i2 [expr {$p2 * 1.35}]
    set gm2 [expr {$i2 * [gm_id nfet [ic nfet $i2 [squares $m2]]]}]
    set ro2 [expr {[param nfet va_per_um] * [dict get $m2 l] / $i2}]
    set rop2 [expr {[param pfet va_per_um] * [dict get [dict get $sizes mp2] l] / $p2}]
    set rout2 [expr {1.0 / (1.0 / $rc + 1.0 / $ro2 + 1.0 / $rop2)}]
    set gain_a [expr {$gm2 * $rout2}]
    set gds_md [expr {$rest / ([param pfet va_per_um] * [dict get [dict get $sizes unit] l])}]
    set rl [expr {1.0 / ($follower_gain * $gm_md + $gds_md)}]
    set zin [expr {($ro1 + $rl) / (1.0 + ($gm1 * (1.0 + $gain_a) + $gmb1) * $ro1)}]

    set gds_bl [expr {$bleed / ([param pfet va_per_um] * [dict get [dict get $sizes mbl] l])}]
    set gain16 [expr {$follower_gain * $gm_md / ($follower_gain * $gm_md + $gds_bl + $gds_md)}]

    set output63 [expr {$rest * ((1 << $bits) - 1) / double($units)}]
    set idd [expr {7.0 * $core + $i1 + $i2 + $follower + $output63}]

    # headroom at rest, nd above the input stage
    set vin [expr {[param nfet vt] + [vov nfet [ic nfet $i2 [squares $m2]]]}]
    set unit [dict get $sizes unit]
    set vsg_rest [expr {[param pfet vt] + [vov pfet [ic pfet [expr {$rest / $units}] [squares $unit]]]}]
    set vsg_peak [expr {[param pfet vt] + [vov pfet [ic pfet [expr {[dict get $spec peak_ua] * 1e-6 / $units}] [squares $unit]]]}]
    set vgs_mf [expr {[param nfet vt] + [vov nfet [ic nfet $follower [squares [dict get $sizes mf]]]]}]
    set vdsat1 [vdsat nfet [ic nfet $i1 [squares $m1]]]
    set body [expr {[param nfet gamma] * (sqrt([param nfet phi2] + $vin) - sqrt([param nfet phi2]))}]
    set vgs1 [expr {[param nfet vt] + $body + [vov nfet [ic nfet $i1 [squares $m1]]]}]
    set vdsat_md [vdsat pfet [ic pfet [expr {$rest / $units}] [squares $unit]]]
    set vdsat_mfs [vdsat nfet [ic nfet $follower [squares [dict get $sizes mfs]]]]

    set cin [expr {[dict get $spec detector_pf] * 1e-12 + 0.5e-12}]
    set c2 [expr {[dict get $m1 nf] * 2.0 * [dict get $m1 l] * [param nfet cox] * 2.0 / 3.0 \
                  + ([dict get $m2 nf] + [dict get [dict get $sizes mp2] nf]) * 2.0 * 2.0e-15}]

    return [dict create \
        core_ua                  [expr {$core * 1e6}] \
        core_vx_v                $vx \
        core_r_kohm              [expr {$r_core / 1e3}] \
        gm1_us                   [expr {$gm1 * 1e6}] \
        gm2_us                   [expr {$gm2 * 1e6}] \
        regulator_gain           $gain_a \
        zin_1mhz_ohm             $zin \
        gain_code16              $gain16 \
        idd_active_ua            [expr {$idd * 1e6}] \
        cpg_code16_pf            [expr {$cpg * 1e12}] \
        c_nd_pf                  [expr {$c_nd * 1e12}] \
        margin_nd_rest_v         [expr {$vdd - $vsg_rest + $vgs_mf - $vin - $vdsat1}] \
        margin_pg_peak_v         [expr {$vdd - $vdsat_mfs - $vsg_peak}] \
        margin_vg1_rest_v        [expr {$vdd - $vin - $vgs1 - [vdsat pfet [ic pfet $p2 [squares [dict get $sizes mp2]]]]}] \
        margin_md_rest_v         [expr {$vsg_rest - $vgs_mf - $vdsat_md}] \
        stability_rout2_c2_ns    [expr {$rout2 * $c2 * 1e9}] \
        stability_zin_cin_ns     [expr {$zin * $cin * 1e9}] \
    ]
}

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

proc preamp::size::main {spec_file limits_file build} {
    variable targets
    set spec [orcalu::spec::targets $spec_file $targets]
    variable rows
    set result [run $spec]
    dict for {row figure} $rows {
        if {![dict exists $result predicted $figure]} {
            error "sizing predicts no $figure, so row $row cannot be held"
        }
    }
    set table [margins [dict get $result predicted] $limits_file]

    set short {}
    foreach row $table {
        lassign $row name value limit margin source unit
        if {$margin ne "" && $margin < 0} {
            lappend short [string trim "$source: $name = [format %.6g $value] at tt against\
                $limit, [format %.4g [expr {-$margin}]] $unit"]\ short
        }
    }
    if {[llength $short]} {
        error "sizing stops, so no sizes are written: [join $short {; }]"
    }

    set banner [join [list \
        "# [string repeat = 77]" \
        "# sizes.tcl   generated by `orcalu size preamp` from blocks/preamp" \
        "# [string repeat = 77]" \
        ""] \n]
    orcalu::sizes::write [file join $build sizes.tcl] $banner \
        [dict get $result sizes] [dict get $result bias] $spec

    set channel [open [file join $build predicted.txt] w]
    puts $channel "# predicted figures at tt, generated by `orcalu size preamp`"
    dict for {name value} [dict get $result predicted] {
        puts $channel [format "%-24s = %.4g" $name $value]
    }
    close $channel

    set channel [open [file join $build margins.txt] w]
    puts $channel [format_margins $table]
    close $channel
    return $result
}

# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

# Every derived device must be one the layout can draw, and every
# transistor but the switches and logic one the tables describe.
proc preamp::size::drawn {sizes} {
    variable mim_side
    variable res_min_l
    variable finger
    variable untabled
    lassign $mim_side least most
    dict for {name device} $sizes {
        switch -- [dict get $device kind] {
            nfet - pfet {
                set width [dict get $device w]
                if {$name ni $untabled && abs($width - $finger) > 1e-9} {
                    error "sizing stops: $name is drawn with fingers of $width um, but the device\
                        tables hold fingers of [format %g $finger] um; only the switches, start-up and\
                        logic ([join $untabled {, }]) may use other widths"
                }
            }
            cap {
                foreach side {w l} {
                    set value [dict get $device $side]
                    if {$value < $least || $value > $most} {
                        error "sizing stops: MIM $name needs a side of $value um,\
                            outside the $least to $most um that is drawn"
                    }
                }
            }
            res {
                if {[dict get $device l] < $res_min_l} {
                    error "sizing stops: resistor $name needs segments of\
                        [dict get $device l] um, shorter than the kit's $res_min_l um"
                }
            }
        }
    }
}

# One row a predicted figure: name, value, limit, margin, source and unit.  A
# figure held by a row of the limits file gets that row's limit, and every
# headroom margin must be at least zero.  Other figures have no limit.
proc preamp::size::margins {predicted limits_file} {
    variable rows
    set limits [dict create]
    foreach row [dict get [orcalu::spec::read $limits_file] spec] {
        dict set limits [dict get $row name] $row
    }
    set held [dict create]
    dict for {row figure} $rows {
        if {![dict exists $limits $row]} {
            error "$limits_file has no row '$row'"
        }
        dict set held $figure [dict get $limits $row]
    }

    set table {}
    dict for {name value} $predicted {
        if {[dict exists $held $name]} {
            set row [dict get $held $name]
            set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
            set margins {}
            set bounds {}
            if {[dict exists $row min]} {
                lappend margins [expr {$value - [dict get $row min]}]
                lappend bounds "min [dict get $row min]$unit"
            }
            if {[dict exists $row max]} {
                lappend margins [expr {[dict get $row max] - $value}]
                lappend bounds "max [dict get $row max]$unit"
            }
            lappend table [list $name $value [join $bounds ", "] \
                [tcl::mathfunc::min {*}$margins] "row [dict get $row name]" [string trim $unit]]
        } elseif {[string match margin_* $name]} {
            lappend table [list $name $value "min 0 V" $value headroom V]
        } else {
            lappend table [list $name $value "" "" "" ""]
        }
    }
    return $table
}

proc preamp::size::format_margins {table} {
    set lines [list \
        "predicted figures of the preamplifier at tt beside the specification's limits,\
            first-cut estimates" \
        "" \
        [format "%-24s %10s  %-20s %10s  %s" figure predicted limit margin source]]
    foreach row $table {
        lassign $row name value limit margin source unit
        if {$limit ne ""} {
            lappend lines [format "%-24s %10.4g  %-20s %10.4g  %s" $name $value $limit $margin $source]
        }
    }
    lappend lines "" \
        "The figures are first-cut estimates at tt alone, from fixed device constants, and can be" \
        "off at tt as well. The rows must hold at all five corners, and only signoff run judges them." \
        "The other predicted figures are in build/preamp/predicted.txt."
    return [join $lines \n]
}
