# =============================================================================
# benches.tcl   fields and post scripts of the preamplifier's benches
# =============================================================================

namespace eval preamp::benches {
    variable names {zin gain supply linearity transfer startup startup_slow wakeup wakeup_full match stress}

    # benches with a post script, each in its own NAME_post
    variable posts {gain linearity transfer startup startup_slow wakeup wakeup_full}

    # benches written from another bench's template
    variable templates {startup_slow startup wakeup_full wakeup}

    # linearity: 10 ns pulses with 1 ns edges, one every spacing_ns.  The
    # output must be back within settle of a pulse's ideal current before
    # the next pulse, or the charges are not apart.
    variable charges_fc {160 320 640 1280 2400 3600 4800}
    variable pulse_ns   10
    variable edge_ns    1
    variable first_ns   1000
    variable spacing_ns 1000
    variable settle     0.001
    variable runs {
        code16 {code 16 out 0.9}
        code63 {code 63 out 0.9}
        out060 {code 16 out 0.6}
        out120 {code 16 out 1.2}
    }

    # transfer: standing detector currents and the AC sweep
    variable currents_ua {0 100 200 300 400 480}
    variable codes       {16 63}
    variable per_decade  40
    variable from_hz     1e4
    variable to_hz       1e9

    # startup: supply ramps, the wake after each ramp with pd held high,
    # and the time after the ramp at which the block is read.  The 100 us
    # ramps take over 60 s a corner on the extracted netlist, so they form
    # their own bench, which `make startup-slow` runs outside sign-off.
    variable ramps_us   {startup 1 startup_slow 100}
    variable wake_us    1
    variable settle_us  20
    variable nodes      {in in nd xdut.nd pg xdut.pg vg1 xdut.vg1}

    # wakeup: every run starts awake at its operating point and goes to
    # sleep at enter_ns, so each wake starts from a sleep reached from an
    # awake block.  A second wake follows awake_ns after the first, an
    # aborted one abort_ns after it, each after a sleep of sleep_ns.  The
    # regular train has count pulses of charge_fc, from first_ns after the
    # wake command every spacing_ns, and one more run a wake holds the single
    # pulse at ready.  Ready is the wake_time row's limit and the error limit
    # the wake_error row's, both read from the limits file.  The sign-off
    # form runs the second and aborted wakes at code 63 only; `make
    # crossings` runs the full form.
    variable wake_enter_ns   50
    variable wake_sleep_ns   1000
    variable wake_edge_ns    1
    variable wake_awake_ns   4000
    variable wake_abort_ns   500
    variable wake_first_ns   125
    variable wake_spacing_ns 250
    variable wake_count      10
    variable wake_charge_fc  160
    variable wake_codes      {16 63}
    variable wake_cases {
        wakeup      {first {16 63} second {63} aborted {63}}
        wakeup_full {first {16 63} second {16 63} aborted {16 63}}
    }
    # the output's charge is integrated on this capacitance, in farad
    variable qout_f 1e-9

    # stress: in the first case the awake block goes to sleep at enter_ns
    # and wakes sleep_ns later; in the second it starts at the power-down
    # operating point, the state after a long sleep, and wakes asleep_ns
    # later.  Each case is read for awake_ns after the wake.  The logic
    # command into the pd driver has edges of edge_ns.  The step is at most
    # step_ns: at 1 ns the dip of su at the wake read 14 mV short of the
    # figure at 0.05 ns, at 0.5 ns within 1 mV of it (ff_cold, code 16,
    # extracted; one short deck run outside the repository, which no
    # command repeats).
    variable stress_enter_ns  50
    variable stress_sleep_ns  1000
    variable stress_asleep_ns 1000
    variable stress_awake_ns  2000
    variable stress_edge_ns   1
    variable stress_step_ns   0.5
    variable stress_codes    {16 63}
}

proc preamp::benches::code_lines {code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines [format "alter vg%d dc = %s" $bit \
            [expr {($code >> $bit) & 1 ? {$vhigh} : 0}]]
    }
    return $lines
}

# -----------------------------------------------------------------------------
# Gain
# -----------------------------------------------------------------------------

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

proc preamp::benches::gain_post {folder} {
    set names {}
    for {set code 0} {$code < 64} {incr code} {
        lappend names gain_code$code
    }
    set figures [orcalu::sim::figures [run_log $folder] $names]
    set steps [orcalu::post::dnl [dict values $figures] [expr {1.0 / 16}]]
    return [list dnl_lsb [dict get $steps dnl_lsb] dnl_step_code [dict get $steps step]]
}

# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

proc preamp::benches::pulse_start {index} {
    variable first_ns
    variable spacing_ns
    return [expr {$first_ns + $index * $spacing_ns}]
}

proc preamp::benches::pulses {} {
    variable charges_fc
    variable pulse_ns
    variable edge_ns
    set lines [list "+ 0 0"]
    set index 0
    foreach charge $charges_fc {
        set start [pulse_start $index]
        set current [format %g [expr {$charge / double($pulse_ns)}]]
        lappend lines [format "+ %dn 0 %dn %su %dn %su %dn 0" $start \
            [expr {$start + $edge_ns}] $current [expr {$start + $pulse_ns}] $current \
            [expr {$start + $pulse_ns + $edge_ns}]]
        incr index
    }
    return [join $lines \n]
}

# One finger of each probed device, for its saturation voltage or current.
proc preamp::benches::finger {sizes device} {
    set size [orcalu::sizes::device $sizes $device]
    return "w=[dict get $size w] l=[dict get $size l]"
}

# The figure names of one run's pulse: code16_0160 and so on.
proc preamp::benches::pulse_tag {name charge} {
    return ${name}_[format %04d $charge]
}

proc preamp::benches::linearity_run {name code out mf_fingers} {
    variable charges_fc
    variable spacing_ns
    variable pulse_ns
    set lines [list "" "* $name: code $code, out at $out V"]
    lappend lines {*}[code_lines $code] "alter vout dc = $out"
    set stop [pulse_start [llength $charges_fc]]
    lappend lines "tran 1n ${stop}n 0 5n"

    set first [pulse_start 0]
    lappend lines "meas tran iq_$name avg i(vout) from=[expr {$first - 500}]n to=[expr {$first - 50}]n"
    set index 0
    foreach charge $charges_fc {
        set from [expr {[pulse_start $index] - 50}]
        set to [expr {$from + $spacing_ns}]
        set tag [pulse_tag $name $charge]
        lappend lines \
            "meas tran qi_$tag integ i(vout) from=${from}n to=${to}n" \
            "meas tran ie_$tag find i(vout) at=${to}n" \
            "let q_$tag = (qi_$tag - iq_$name * ${spacing_ns}n) * 1e15" \
            "let settle_$tag = (ie_$tag - iq_$name) * 1e6" \
            "print q_$tag settle_$tag"
        incr index
    }

    # the largest pulse
    set start [pulse_start [expr {[llength $charges_fc] - 1}]]
    set end [expr {$start - 50 + $spacing_ns}]
    set window "from=${start}n to=${end}n"
    set ideal [expr {$code / 16.0 * [lindex $charges_fc end] / double($pulse_ns)}]
    lappend lines \
        "let nd_in = v(xdut.nd) - v(in)" \
        "let mb1_sat = v(in) - @m.xrep_mb1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
        "let m1_sat = v(xdut.nd) - v(in) - @m.xrep_m1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
        "let mf_ua = @m.xrep_mf.msky130_fd_pr__nfet_01v8\[id\] * $mf_fingers * 1e6" \
        "meas tran in_min_v_$name min v(in) $window" \
        "meas tran nd_in_min_v_$name min nd_in $window" \
        "meas tran mb1_margin_v_$name min mb1_sat $window" \
        "meas tran m1_margin_v_$name min m1_sat $window" \
        "meas tran mf_min_ua_$name min mf_ua $window" \
        "meas tran ipk_$name max i(vout) $window" \
        "let peak_pct_$name = (ipk_$name - iq_$name) / ${ideal}u * 100" \
        "let back_$name = iq_$name + 0.01 * (ipk_$name - iq_$name)" \
        "meas tran tback_$name when i(vout)=\$&back_$name fall=1 from=${start}n" \
        "meas tran imin_$name min i(vout) from=\$&tback_$name to=${end}n" \
        "let undershoot_pct_$name = (iq_$name - imin_$name) / (ipk_$name - iq_$name) * 100" \
        "print peak_pct_$name undershoot_pct_$name"
    return $lines
}

proc preamp::benches::linearity_fields {sizes} {
    variable runs
    set mf_fingers [dict get [orcalu::sizes::device $sizes mf] nf]
    set lines {}
    dict for {name run} $runs {
        lappend lines {*}[linearity_run $name [dict get $run code] [dict get $run out] $mf_fingers]
    }
    return [dict create PULSES [pulses] RUNS [join $lines \n] \
        MB1 [finger $sizes mb1] M1 [finger $sizes m1] MF [finger $sizes mf]]
}

proc preamp::benches::linearity_post {folder} {
    variable runs
    variable charges_fc
    variable pulse_ns
    variable settle
    set names {}
    dict for {name run} $runs {
        foreach charge $charges_fc {
            set tag [pulse_tag $name $charge]
            lappend names q_$tag settle_$tag
        }
    }
    set figures [orcalu::sim::figures [run_log $folder] $names]

    set result {}
    dict for {name run} $runs {
        set code [dict get $run code]
        set outputs {}
        foreach charge $charges_fc {
            set tag [pulse_tag $name $charge]
            set limit [expr {$settle * $code / 16.0 * $charge / $pulse_ns}]
            set left [dict get $figures settle_$tag]
            if {abs($left) > $limit} {
                error "run $name: the output is still [format %.4g $left] uA off its rest\
                    when the pulse after $charge fC comes, more than [format %.4g $limit] uA"
            }
            lappend outputs [dict get $figures q_$tag]
        }
        set line [orcalu::post::inl $charges_fc $outputs]
        set figure [expr {$name eq "code16" ? "inl_pct" : "inl_${name}_pct"}]
        set ideal [expr {$code / 16.0 * [lindex $charges_fc end]}]
        lappend result $figure [dict get $line inl_pct] \
            charge_error_pct_$name [expr {100.0 * ([lindex $outputs end] / $ideal - 1)}]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Transfer
# -----------------------------------------------------------------------------

proc preamp::benches::curve_name {code current} {
    return [format "transfer_c%02d_i%03d.txt" $code $current]
}

proc preamp::benches::sweep_points {} {
    variable per_decade
    variable from_hz
    variable to_hz
    return [expr {round($per_decade * log10($to_hz / $from_hz)) + 1}]
}

proc preamp::benches::transfer_fields {} {
    variable codes
    variable currents_ua
    variable per_decade
    variable from_hz
    variable to_hz
    set lines {}
    foreach code $codes {
        lappend lines "" "* code $code" {*}[code_lines $code]
        foreach current $currents_ua {
            lappend lines "alter idet dc = ${current}u" \
                "ac dec $per_decade [format %g $from_hz] [format %g $to_hz]" \
                "let transfer = mag(i(vout))" \
                "wrdata [curve_name $code $current] transfer"
        }
    }
    return [dict create RUNS [join $lines \n]]
}

# The worst peaking over the standing currents and the least bandwidth,
# for each code.  Code 16 gives the row's names.
proc preamp::benches::transfer_post {folder} {
    variable codes
    variable currents_ua
    set points [sweep_points]
    set result {}
    foreach code $codes {
        set peaking [dict create]
        set bandwidth [dict create]
        foreach current $currents_ua {
            set curve [orcalu::post::curve [file join $folder [curve_name $code $current]] $points]
            dict set peaking $current [dict get [orcalu::post::peaking $curve] peaking_db]
            dict set bandwidth $current [expr {[orcalu::post::bandwidth $curve] / 1e6}]
            lappend result [format "peaking_c%02d_i%03d_db" $code $current] [dict get $peaking $current]
        }
        set suffix [expr {$code == 16 ? "" : "_code$code"}]
        lassign [orcalu::post::greatest $peaking] current worst
        lassign [orcalu::post::least $bandwidth] narrow least
        lappend result peaking${suffix}_db $worst peaking${suffix}_at_ua $current \
            bw${suffix}_mhz $least bw${suffix}_at_ua $narrow
    }
    return $result
}

# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

proc preamp::benches::template {bench} {
    variable templates
    if {[dict exists $templates $bench]} {
        return [dict get $templates $bench]
    }
    return $bench
}

proc preamp::benches::startup_runs {bench} {
    variable ramps_us
    set runs {}
    foreach ramp [dict get $ramps_us $bench] {
        lappend runs ramp$ramp [list ramp $ramp wake 0] ramp${ramp}_wake [list ramp $ramp wake 1]
    }
    return $runs
}

proc preamp::benches::startup_fields {bench} {
    variable wake_us
    variable settle_us
    variable nodes
    variable ramps_us
    set lines {}
    dict for {name run} [startup_runs $bench] {
        set ramp [dict get $run ramp]
        set pd "0 0"
        set comment "pd low"
        if {[dict get $run wake]} {
            set wake [expr {$ramp + $wake_us}]
            set pd "0 0 ${ramp}u \$vhigh ${wake}u \$vhigh [expr {$wake + 0.01}]u 0"
            set comment "pd high, wake ${wake_us} us after the ramp"
        }
        set at [expr {$ramp + $settle_us}]u
        lappend lines "" "* $name: ramp of $ramp us, $comment" \
            "alter @vdd\[pwl\] = \[ 0 0 ${ramp}u \$vhigh \]" \
            "alter @vpd\[pwl\] = \[ $pd \]" \
            "tran 10n $at 0 100n" \
            "meas tran idd_$name find i(vdd) at=$at" \
            "let idd_${name}_ua = -idd_$name * 1e6"
        foreach {node probe} $nodes {
            lappend lines "meas tran ${node}_${name}_v find v($probe) at=$at"
        }
        lappend lines "print idd_${name}_ua"
    }
    return [dict create BENCH $bench RAMPS [join [dict get $ramps_us $bench] " and "] \
        RUNS [join $lines \n]]
}

# The supply current 20 us after each ramp against the operating point's,
# and the largest distance of a probed node from its operating point.
proc preamp::benches::startup_post {folder {bench startup}} {
    variable nodes
    set names [list idd_op_ua]
    foreach {node probe} $nodes {
        lappend names ${node}_op_v
    }
    set runs [dict keys [startup_runs $bench]]
    foreach name $runs {
        lappend names idd_${name}_ua
        foreach {node probe} $nodes {
            lappend names ${node}_${name}_v
        }
    }
    set figures [orcalu::sim::figures [run_log $folder] $names]

    set reference [dict get $figures idd_op_ua]
    if {$reference <= 0} {
        error "the operating point draws [format %.4g $reference] uA; a started block draws current"
    }
    set errors [dict create]
    set shifts [dict create]
    foreach name $runs {
        dict set errors $name [expr {100.0 * abs([dict get $figures idd_${name}_ua] - $reference) / $reference}]
        foreach {node probe} $nodes {
            dict set shifts ${node}_$name \
                [expr {abs([dict get $figures ${node}_${name}_v] - [dict get $figures ${node}_op_v])}]
        }
    }
    set worst [lindex [orcalu::post::greatest $errors] 1]
    set shift [lindex [orcalu::post::greatest $shifts] 1]
    set result [list startup_idd_error_pct $worst startup_node_shift_mv [expr {1e3 * $shift}]]
    foreach name $runs {
        lappend result startup_idd_error_${name}_pct [dict get $errors $name]
    }
    return $result
}

proc preamp::benches::startup_slow_post {folder} {
    return [startup_post $folder startup_slow]
}

# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------

# The ready time and the error limit of the wake-up reading: the wake_time
# row's limit stands for ready until the sequencer gives one, and a
# response is settled within the wake_error row's limit.
proc preamp::benches::wake_limits {} {
    set limits [file join $orcalu::root signoff preamp.limits.toml]
    set found [dict create]
    foreach row [dict get [orcalu::spec::read $limits] spec] {
        dict set found [dict get $row name] $row
    }
    foreach {name unit} {wake_time us wake_error %} {
        if {![dict exists $found $name max] || ![dict exists $found $name unit]
                || [dict get $found $name unit] ne $unit} {
            error "$limits holds no row $name with a max in $unit"
        }
    }
    return [dict create ready_ns [expr {1000.0 * [dict get $found wake_time max]}] \
        limit_pct [expr {double([dict get $found wake_error max])}]]
}

# The pd edges of a wake case: the times in ns at which the block goes to
# sleep and is woken.  Each run starts awake, so every wake starts from a
# sleep reached from an awake block.
proc preamp::benches::wake_events {case} {
    variable wake_enter_ns
    variable wake_sleep_ns
    variable wake_awake_ns
    variable wake_abort_ns
    set sleep $wake_enter_ns
    set wake [expr {$sleep + $wake_sleep_ns}]
    switch -- $case {
        awake   { return {} }
        first   { return [list $sleep $wake] }
        second  { set later [expr {$wake + $wake_awake_ns}] }
        aborted { set later [expr {$wake + $wake_abort_ns}] }
        default { error "no wake case '$case'" }
    }
    return [list $sleep $wake $later [expr {$later + $wake_sleep_ns}]]
}

# The regular train's pulse starts, in ns after the wake command.
proc preamp::benches::wake_train {} {
    variable wake_first_ns
    variable wake_spacing_ns
    variable wake_count
    set starts {}
    for {set pulse 0} {$pulse < $wake_count} {incr pulse} {
        lappend starts [expr {$wake_first_ns + $pulse * $wake_spacing_ns}]
    }
    return $starts
}

# The runs of a wake-up bench, in order.  A run has a code, the wake case
# whose pd edges it follows, and its readings: a name, the wake command
# they follow (ns) and their pulse starts after it.  Each code has an
# awake run of the regular train, read from 0 ns, which gives the settled
# responses.  Every wake case has a run of the train and a run of the
# single pulse at ready.  A second wake's run first wakes as the first wake
# does, and the first wake's train and pulse at ready are read there,
# 4 us before its second sleep; a first wake has runs of its own only at a
# code without a second wake.
proc preamp::benches::wake_runs {bench} {
    variable wake_cases
    variable wake_codes
    if {![dict exists $wake_cases $bench]} {
        error "no wake-up bench '$bench'"
    }
    set cases [dict get $wake_cases $bench]
    set ready [dict get [wake_limits] ready_ns]
    set runs {}
    foreach code $wake_codes {
        lappend runs awake$code [list code $code case awake \
            readings [list [list awake$code 0 [wake_train]]]]
    }
    foreach code $wake_codes {
        set hosted [expr {[dict exists $cases second] && $code in [dict get $cases second]}]
        foreach case {first second aborted} {
            if {![dict exists $cases $case] || $code ni [dict get $cases $case]
                    || ($case eq "first" && $hosted)} {
                continue
            }
            set events [wake_events $case]
            set train {}
            set single {}
            if {$case eq "second"} {
                set first [lindex [wake_events first] end]
                lappend train [list first$code $first [wake_train]]
                lappend single [list first${code}_ready $first [list $ready]]
            }
            lappend train [list $case$code [lindex $events end] [wake_train]]
            lappend single [list ${case}${code}_ready [lindex $events end] [list $ready]]
            lappend runs $case$code [list code $code case $case readings $train] \
                ${case}${code}_ready [list code $code case $case readings $single]
        }
    }
    return $runs
}

# Every reading of a bench: name, run, code, wake command and pulse starts.
proc preamp::benches::wake_readings {bench} {
    set readings {}
    dict for {run spec} [wake_runs $bench] {
        foreach reading [dict get $spec readings] {
            lassign $reading name command starts
            lappend readings $name [list run $run code [dict get $spec code] \
                command $command starts $starts]
        }
    }
    return $readings
}

proc preamp::benches::wake_ns {value} {
    return [format %.6g $value]n
}

proc preamp::benches::wake_run {name run} {
    variable wake_edge_ns
    variable wake_spacing_ns
    variable wake_charge_fc
    variable pulse_ns
    variable edge_ns
    set case [dict get $run case]
    set code [dict get $run code]
    set events [wake_events $case]

    set pd {0 0 1n 0}
    set high 0
    foreach time $events {
        set from [expr {$high ? {$vhigh} : 0}]
        set high [expr {!$high}]
        set to [expr {$high ? {$vhigh} : 0}]
        lappend pd [wake_ns $time] $from [wake_ns [expr {$time + $wake_edge_ns}]] $to
    }
    set current [format %gu [expr {$wake_charge_fc / double($pulse_ns)}]]
    set detector {0 0}
    set what {}
    set stop 0
    foreach reading [dict get $run readings] {
        lassign $reading reading_name command starts
        foreach start $starts {
            set at [expr {$command + $start}]
            lappend detector [wake_ns $at] 0 [wake_ns [expr {$at + $edge_ns}]] $current \
                [wake_ns [expr {$at + $pulse_ns}]] $current \
                [wake_ns [expr {$at + $pulse_ns + $edge_ns}]] 0
            set stop [expr {max($stop, $at + $wake_spacing_ns)}]
        }
        lappend what "$reading_name [llength $starts] pulse[expr {[llength $starts] > 1 ? "s" : ""}]\
            from [wake_ns [expr {$command + [lindex $starts 0]}]]s"
    }

    set history [expr {$case eq "awake" ? "awake throughout"
        : "pd edges at [join [lmap time $events {wake_ns $time}] {, }]"}]
    set lines [list "" "* $name: code $code, $history; [join $what {; }]"]
    lappend lines {*}[code_lines $code] \
        "alter @vpd\[pwl\] = \[ [join $pd] \]" \
        "alter @idet\[pwl\] = \[ $detector \]" \
        "op" \
        "let iq_$name = i(vout)" \
        "print iq_$name" \
        "alter iqsub dc = \$&iq_$name" \
        "tran 1n [wake_ns $stop] 0 5n" \
        "let nd_vdd = v(xdut.nd) - v(vdd)"
    set sleep 0
    foreach {down up} $events {
        incr sleep
        lappend lines "meas tran nd_vdd_${name}_$sleep max nd_vdd from=[wake_ns $down]\
            to=[wake_ns [expr {$up + $wake_edge_ns}]]"
    }
    foreach reading [dict get $run readings] {
        lassign $reading reading_name command starts
        set bounds [lmap start $starts {expr {$command + $start}}]
        lappend bounds [expr {[lindex $bounds end] + $wake_spacing_ns}]
        set index 0
        foreach bound $bounds {
            lappend lines "meas tran qo_${reading_name}_$index find v(qout) at=[wake_ns $bound]"
            incr index
        }
    }
    return $lines
}

proc preamp::benches::wakeup_fields {bench} {
    variable wake_cases
    variable wake_charge_fc
    variable qout_f
    set lines {}
    dict for {name run} [wake_runs $bench] {
        lappend lines {*}[wake_run $name $run]
    }
    set cases {}
    dict for {case codes} [dict get $wake_cases $bench] {
        lappend cases "$case wake at code[expr {[llength $codes] > 1 ? "s" : ""}] [join $codes { and }]"
    }
    return [dict create BENCH $bench CASES [join $cases ", "] CHARGE $wake_charge_fc QOUT_F [format %g $qout_f] \
        READY [format %g [expr {[dict get [wake_limits] ready_ns] / 1000.0}]] RUNS [join $lines \n]]
}

# wake_us and wake_error_pct of every case and the worst of all.  A
# response is the output's charge over the spacing from its pulse's start
# less the settled quiescent current times the spacing.  The deck
# integrates the output current less the awake operating point's on qout,
# whose capacitance is qout_f.  A response is held to the same pulse of the
# awake run at its code, and the pulse at ready, which has no pulse before
# it, to the awake run's first pulse.  wake_us is read on the regular train
# alone, and the pulse at ready counts in the error only.
proc preamp::benches::wakeup_post {folder {bench wakeup}} {
    variable wake_codes
    variable qout_f
    set limits [wake_limits]
    set limit [dict get $limits limit_pct]
    set ready [dict get $limits ready_ns]
    set runs [wake_runs $bench]
    set readings [wake_readings $bench]

    set names {}
    dict for {name run} $runs {
        lappend names iq_$name
        for {set sleep 1} {$sleep <= [llength [wake_events [dict get $run case]]] / 2} {incr sleep} {
            lappend names nd_vdd_${name}_$sleep
        }
    }
    dict for {name reading} $readings {
        for {set bound 0} {$bound <= [llength [dict get $reading starts]]} {incr bound} {
            lappend names qo_${name}_$bound
        }
    }
    set figures [orcalu::sim::figures [run_log $folder] $names]

    set responses [dict create]
    dict for {name reading} $readings {
        set charges {}
        for {set pulse 0} {$pulse < [llength [dict get $reading starts]]} {incr pulse} {
            lappend charges [expr {$qout_f * ([dict get $figures qo_${name}_[expr {$pulse + 1}]]
                - [dict get $figures qo_${name}_$pulse])}]
        }
        dict set responses $name $charges
    }

    # The first pulses of a train carry less of the tails of those before
    # them, so the settled train is judged from its third pulse on.
    set spreads [dict create]
    foreach code $wake_codes {
        set spread [orcalu::post::spread [lrange [dict get $responses awake$code] 2 end]]
        dict set spreads $code [dict get $spread spread_pct]
        if {[dict get $spread spread_pct] > $limit / 10.0} {
            error "the awake run at code $code answers its pulses up to\
                [format %.4g [dict get $spread spread_pct]] % from their mean, more than a tenth\
                of the [format %g $limit] % limit, so it cannot read the wake"
        }
    }

    set result {}
    set times [dict create]
    set errors [dict create]
    dict for {name reading} $readings {
        if {[string match awake* $name] || [string match *_ready $name]} {
            continue
        }
        set settled [dict get $responses awake[dict get $reading code]]
        set starts [dict get $reading starts]
        set train [orcalu::post::errors [dict get $responses $name] $settled]
        set settling [orcalu::post::settle $starts $train $limit]
        if {![dict get $settling settled]} {
            puts stderr "wakeup: $name has no pulse within [format %g $limit] % by the end of its train;\
                wake_us_$name is given as the train's end"
        }
        set at_ready [lindex [orcalu::post::errors [dict get $responses ${name}_ready] \
            [list [lindex $settled 0]]] 0]
        set pulses [list [list $ready $at_ready]]
        foreach start $starts error $train {
            lappend pulses [list $start $error]
        }
        set worst [orcalu::post::after_ready $pulses $ready]
        dict set times $name [expr {[dict get $settling time] / 1000.0}]
        dict set errors $name [dict get $worst error_pct]
        lappend result wake_us_$name [dict get $times $name] \
            wake_error_pct_$name [dict get $errors $name] \
            wake_ready_error_pct_$name $at_ready \
            wake_first_error_pct_$name [lindex $train 0]
    }

    set highest [dict create]
    foreach name $names {
        if {[string match nd_vdd_* $name]} {
            dict set highest $name [dict get $figures $name]
        }
    }
    lappend result wake_us [lindex [orcalu::post::greatest $times] 1] \
        wake_error_pct [lindex [orcalu::post::greatest $errors] 1] \
        wake_nd_over_vdd_v [lindex [orcalu::post::greatest $highest] 1] \
        wake_awake_spread_pct [lindex [orcalu::post::greatest $spreads] 1]
    return $result
}

proc preamp::benches::wakeup_full_post {folder} {
    return [wakeup_post $folder wakeup_full]
}

# -----------------------------------------------------------------------------
# Matching
# -----------------------------------------------------------------------------

# The gain at codes 16 and 63, then the mirror input's rest current.  The
# rest current is the difference of I1 and the bleed at nd, which no port
# carries, so it is read through the code-16 group, whose 16 units mirror
# the input's 16 at a ratio of one.  With out held at nd's voltage the
# group's units see the input units' source, gate and drain voltages, so
# they carry the input's current up to their own mismatch.
proc preamp::benches::match_fields {} {
    set lines {}
    foreach code {16 63} {
        lappend lines {*}[code_lines $code] "ac lin 1 100k 100k" \
            "let gain_code$code = mag(i(vout))" "print gain_code$code"
    }
    lappend lines {*}[code_lines 16] "alter vout dc = 0" "alter eout gain = 1" "op" \
        "let mirror_rest_ua = i(vout) * 1e6" "let mirror_out_v = v(out)" "let mirror_nd_v = v(xdut.nd)" \
        "print mirror_rest_ua mirror_out_v mirror_nd_v"
    return [dict create RUNS [join $lines \n]]
}

# -----------------------------------------------------------------------------
# Stress
# -----------------------------------------------------------------------------

# The logic command of each case, as the points of a pwl at the supply
# vhigh, and the run's stop time in ns.
proc preamp::benches::stress_commands {vhigh} {
    variable stress_enter_ns
    variable stress_sleep_ns
    variable stress_asleep_ns
    variable stress_awake_ns
    variable stress_edge_ns
    set enter $stress_enter_ns
    set wake [expr {$enter + $stress_sleep_ns}]
    set sleep [list [list 0 0 ${enter}n 0 [expr {$enter + $stress_edge_ns}]n $vhigh \
        ${wake}n $vhigh [expr {$wake + $stress_edge_ns}]n 0] [expr {$wake + $stress_awake_ns}]]
    set fall $stress_asleep_ns
    set asleep [list [list 0 $vhigh ${fall}n $vhigh [expr {$fall + $stress_edge_ns}]n 0] \
        [expr {$fall + $stress_awake_ns}]]
    return [dict create sleep $sleep asleep $asleep]
}

# One run a case and code, each setting the logic command and measured by
# `orcalu stress` under its own tag: codeN for the sleep entered from the
# awake block, asleep_codeN for the wake from the power-down operating
# point.
proc preamp::benches::stress_fields {} {
    variable stress_sleep_ns
    variable stress_asleep_ns
    variable stress_step_ns
    variable stress_codes
    set lines {}
    dict for {case command} [stress_commands {$vhigh}] {
        lassign $command points stop
        set prefix [expr {$case eq "sleep" ? "" : "${case}_"}]
        foreach code $stress_codes {
            lappend lines "" "* $case, code $code" "alter @vcmd\[pwl\] = \[ [join $points] \]" \
                {*}[code_lines $code] "tran ${stress_step_ns}n ${stop}n 0" \
                "*stress: measure ${prefix}code$code" "destroy all"
        }
    }
    return [dict create SLEEP_US [format %g [expr {$stress_sleep_ns / 1000.0}]] \
        ASLEEP_US [format %g [expr {$stress_asleep_ns / 1000.0}]] \
        CASES "codes [join $stress_codes { and }]" RUNS [join [lrange $lines 1 end] \n]]
}

# -----------------------------------------------------------------------------
# Fields and post scripts
# -----------------------------------------------------------------------------

# The detector model of a bench follows the specification that the sizes
# were made from.
proc preamp::benches::fields {name spec {sizes {}}} {
    if {![dict exists $spec detector_pf]} {
        error "bench $name: the sizes hold no detector_pf; run `orcalu size preamp` again"
    }
    set detector [dict create DETECTOR_PF [format %g [dict get $spec detector_pf]]]
    switch -- $name {
        gain      { return [dict merge [gain_fields] $detector] }
        supply    { return $detector }
        linearity { return [dict merge [linearity_fields $sizes] $detector] }
        transfer  { return [dict merge [transfer_fields] $detector] }
        startup - startup_slow {
            return [dict merge [startup_fields $name] $detector]
        }
        wakeup - wakeup_full {
            return [dict merge [wakeup_fields $name] $detector]
        }
        match     { return [dict merge [match_fields] $detector] }
        stress    { return [dict merge [stress_fields] $detector] }
        default   { return {} }
    }
}

proc preamp::benches::run_log {folder} {
    set path [file join $folder run.log]
    return [orcalu::text $path "$path is missing"]
}

# Figures of a bench that need more than a measure, as name and value.
proc preamp::benches::post {name folder} {
    variable posts
    if {$name ni $posts} {
        error "bench $name has no post script"
    }
    return [${name}_post $folder]
}
