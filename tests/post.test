# =============================================================================
# post.test   INL, DNL and peaking from what a bench wrote
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root build tests post]
file delete -force $runs
file mkdir $runs

source [file join $root blocks preamp benches.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc round4 {value} {
    return [format %.4f $value]
}

# A run folder whose run.log holds the lines given.
proc folder {name lines} {
    set path [file join $::runs $name]
    file delete -force $path
    put [file join $path run.log] [join $lines \n]\n
    return $path
}

# Magnitude of a second-order low pass of natural frequency fn and damping
# zeta, at frequency f.
proc second_order {fn zeta f} {
    set u [expr {$f / $fn}]
    return [expr {1.0 / sqrt((1 - $u * $u) ** 2 + (2 * $zeta * $u) ** 2)}]
}

# A curve file at per_decade points a decade from 10 kHz to 1 GHz, with one
# more point at each frequency of extra.
proc curve_file {path magnitude {per_decade 40} {extra {}}} {
    set frequencies $extra
    set count [expr {5 * $per_decade}]
    for {set point 0} {$point <= $count} {incr point} {
        lappend frequencies [expr {1e4 * 10 ** (double($point) / $per_decade)}]
    }
    set lines {}
    foreach f [lsort -real -unique $frequencies] {
        lappend lines [format " %.8e  %.8e " $f [{*}$magnitude $f]]
    }
    put $path [join $lines \n]\n
    return $path
}

# -----------------------------------------------------------------------------
# INL
# -----------------------------------------------------------------------------

# With outputs 1, 2 + d and 3 the line has slope 1 and offset d/3, the
# middle point lies 2d/3 off it, and full scale is 3 + d/3, so
# INL = 200 d / (9 + d) %.
test post-1.1 {a straight line has no INL} -body {
    round4 [dict get [orcalu::post::inl {160 320 640 4800} {10 20 40 300}] inl_pct]
} -result 0.0000

test post-1.2 {a bent middle point just below 2 % of full scale} -body {
    round4 [dict get [orcalu::post::inl {1 2 3} {1 2.0905 3}] inl_pct]
} -result [round4 [expr {200 * 0.0905 / 9.0905}]]

test post-1.3 {a bent middle point just past 2 % of full scale} -body {
    set inl [dict get [orcalu::post::inl {1 2 3} {1 2.0914 3}] inl_pct]
    list [round4 $inl] [expr {$inl > 2.0}]
} -result [list [round4 [expr {200 * 0.0914 / 9.0914}]] 1]

test post-1.4 {a sag below the line counts as much as a bulge above it} -body {
    round4 [dict get [orcalu::post::inl {1 2 3} {1 1.9086 3}] inl_pct]
} -result [round4 [expr {200 * 0.0914 / (9 - 0.0914)}]]

test post-1.5 {the worst point is found with the larger error first} -body {
    dict get [orcalu::post::inl {1 2 3 4 5} {1 2.3 3 3.9 5}] at
} -result 2

test post-1.6 {the worst point is found with the larger error last} -body {
    dict get [orcalu::post::inl {1 2 3 4 5} {1 2.1 3 3.7 5}] at
} -result 4

test post-1.7 {an output that falls as the input rises fails} -body {
    orcalu::post::inl {160 320 640} {-10 -20 -40}
} -returnCodes error -match glob -result "the output does not rise with the input*"

test post-1.8 {an output that falls from a positive start fails} -body {
    orcalu::post::inl {160 320 640} {300 200 100}
} -returnCodes error -result "the output does not rise with the input (slope -0.4018, line at the largest input 92.86)"

test post-1.9 {a garbled output fails} -body {
    orcalu::post::inl {1 2 3} {1 2.0.1 3}
} -returnCodes error -result "outputs: '2.0.1' is not a finite number"

test post-1.10 {an output short fails} -body {
    orcalu::post::inl {1 2 3 4} {1 2 3}
} -returnCodes error -result "4 inputs but 3 outputs"

test post-1.11 {two points are too few for a line and its error} -body {
    orcalu::post::inl {1 2} {1 2}
} -returnCodes error -result "inputs: 2 values, at least 3 are needed"

test post-1.12 {inputs out of order fail} -body {
    orcalu::post::inl {1 3 2} {1 3 2}
} -returnCodes error -result "inputs must rise, but 2 follows 3"

# -----------------------------------------------------------------------------
# DNL
# -----------------------------------------------------------------------------

# Gains of the 64 codes with the given weight for bit 5.
proc gains {weight} {
    set gains {}
    for {set code 0} {$code < 64} {incr code} {
        set set [expr {($code >> 5) & 1}]
        lappend gains [expr {($code - 32 * $set + $weight * $set) / 16.0}]
    }
    return $gains
}

# A bit-5 weight of 32 + e makes the step into code 32 e LSB too large, and
# no other step changes.
test post-2.1 {an exact mirror has no DNL} -body {
    round4 [dict get [orcalu::post::dnl [gains 32] 0.0625] dnl_lsb]
} -result 0.0000

test post-2.2 {a planted bit-5 weight of 32.3 gives 0.3 LSB at the step into code 32} -body {
    set steps [orcalu::post::dnl [gains 32.3] 0.0625]
    list [round4 [dict get $steps dnl_lsb]] [dict get $steps step]
} -result {0.3000 32}

test post-2.3 {a weight of 31.7 gives the same 0.3 LSB with the sense reversed} -body {
    set steps [orcalu::post::dnl [gains 31.7] 0.0625]
    list [round4 [dict get $steps dnl_lsb]] [dict get $steps step]
} -result {0.3000 32}

test post-2.4 {just below the stretch limit of 0.5 LSB} -body {
    round4 [dict get [orcalu::post::dnl [gains 32.49] 0.0625] dnl_lsb]
} -result 0.4900

test post-2.5 {just past the stretch limit of 0.5 LSB} -body {
    round4 [dict get [orcalu::post::dnl [gains 32.51] 0.0625] dnl_lsb]
} -result 0.5100

test post-2.6 {the larger of two steps is found when it comes first} -body {
    dict get [orcalu::post::dnl {0 1.2 2.2 3.2 4.3 5.3} 1] step
} -result 1

test post-2.7 {the larger of two steps is found when it comes last} -body {
    dict get [orcalu::post::dnl {0 1.1 2.1 3.1 4.1 5.3} 1] step
} -result 5

test post-2.8 {a gain that is not a number fails} -body {
    orcalu::post::dnl {0 0.0625 nan 0.1875} 0.0625
} -returnCodes error -result "gains: 'nan' is not a finite number"

test post-2.9 {one gain has no step} -body {
    orcalu::post::dnl {0.0625} 0.0625
} -returnCodes error -result "gains: 1 values, at least 2 are needed"

test post-2.10 {an LSB of zero fails} -body {
    orcalu::post::dnl {0 1} 0
} -returnCodes error -result "the LSB must be positive, not 0"

# -----------------------------------------------------------------------------
# Peaking and bandwidth
# -----------------------------------------------------------------------------

# A second-order low pass peaks 1/(2 zeta sqrt(1 - zeta^2)) at
# fn sqrt(1 - 2 zeta^2), which is 3.0 dB for zeta = 0.3832.  Each curve
# holds a point at its peak.
proc peak_db {zeta} {
    return [expr {-20 * log10(2 * $zeta * sqrt(1 - $zeta ** 2))}]
}

proc peak_hz {fn zeta} {
    return [expr {$fn * sqrt(1 - 2 * $zeta ** 2)}]
}

test post-3.1 {a second-order curve just below 3 dB of peaking} -body {
    set path [curve_file [file join $runs below.txt] {second_order 1.5e8 0.386} 40 [peak_hz 1.5e8 0.386]]
    round4 [dict get [orcalu::post::peaking [orcalu::post::curve $path 202]] peaking_db]
} -result [round4 [peak_db 0.386]]

test post-3.2 {a second-order curve just past 3 dB of peaking} -body {
    set path [curve_file [file join $runs past.txt] {second_order 1.5e8 0.380} 40 [peak_hz 1.5e8 0.380]]
    set peaking [dict get [orcalu::post::peaking [orcalu::post::curve $path 202]] peaking_db]
    list [round4 $peaking] [expr {$peaking > 3.0}]
} -result [list [round4 [peak_db 0.380]] 1]

test post-3.3 {a curve without peaking gives 0 dB} -body {
    set path [curve_file [file join $runs flat.txt] {second_order 1e7 1.0}]
    round4 [dict get [orcalu::post::peaking [orcalu::post::curve $path 201]] peaking_db]
} -result 0.0000

# A damping of 1/sqrt(2) puts the 3 dB point at fn, and a first-order
# curve puts it at its pole.
test post-3.4 {the 3 dB point of a Butterworth curve is its natural frequency} -body {
    set path [curve_file [file join $runs butterworth.txt] {second_order 2e7 0.70711}]
    expr {abs([orcalu::post::bandwidth [orcalu::post::curve $path 201]] / 2e7 - 1) < 0.005}
} -result 1

proc first_order {f} {
    return [expr {1.0 / sqrt(1 + ($f / 3e6) ** 2)}]
}

test post-3.5 {the 3 dB point of a first-order curve is its pole} -body {
    set path [curve_file [file join $runs pole.txt] first_order]
    expr {abs([orcalu::post::bandwidth [orcalu::post::curve $path 201]] / 3e6 - 1) < 0.005}
} -result 1

test post-3.6 {a curve that still rises at the sweep's end fails} -body {
    set path [curve_file [file join $runs rising.txt] {second_order 2e9 0.2}]
    orcalu::post::peaking [orcalu::post::curve $path 201]
} -returnCodes error -match glob -result "the curve still rises at 1e+09 Hz*"

test post-3.7 {a curve that never falls 3 dB has no bandwidth} -body {
    set path [curve_file [file join $runs wide.txt] {second_order 5e9 1.0}]
    orcalu::post::bandwidth [orcalu::post::curve $path 201]
} -returnCodes error -match glob -result "the curve does not fall 3 dB*"

test post-3.8 {a missing curve fails} -body {
    orcalu::post::curve [file join $runs nothing.txt] 201
} -returnCodes error -result "curve nothing.txt is missing"

test post-3.9 {a short curve fails} -body {
    orcalu::post::curve [case curve_short.txt] 201
} -returnCodes error -result "curve curve_short.txt holds 3 points, not 201"

test post-3.10 {a garbled line fails} -body {
    orcalu::post::curve [case curve_garbled.txt] 3
} -returnCodes error -result "curve curve_garbled.txt, line 2 cannot be read: '1.00000000e+05  -nan'"

test post-3.11 {a frequency that does not rise fails} -body {
    orcalu::post::curve [case curve_backwards.txt] 3
} -returnCodes error -result "curve curve_backwards.txt, line 3: frequency 1.00000000e+05 does not rise"

test post-3.12 {a line of three columns fails} -body {
    orcalu::post::curve [case curve_complex.txt] 3
} -returnCodes error -match glob -result "curve curve_complex.txt, line 1 cannot be read*"

test post-3.13 {a negative magnitude fails} -body {
    orcalu::post::curve [case curve_negative.txt] 3
} -returnCodes error -result "curve curve_negative.txt, line 2: frequency 1.00000000e+05 and magnitude -1.01000000e+00"

test post-3.14 {a curve that starts at zero has no reference} -body {
    orcalu::post::curve [case curve_zero_start.txt] 3
} -returnCodes error -result "curve curve_zero_start.txt starts at zero"

# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

test post-4.1 {the greatest is found when it comes first} -body {
    orcalu::post::greatest {0 5.2 100 1.1 480 3.0}
} -result {0 5.2}

test post-4.2 {the greatest is found when it comes last} -body {
    orcalu::post::greatest {0 1.1 100 3.0 480 5.2}
} -result {480 5.2}

test post-4.3 {the least is found when it comes first} -body {
    orcalu::post::least {0 2.0 100 9.0 480 4.0}
} -result {0 2.0}

test post-4.4 {the least is found when it comes last} -body {
    orcalu::post::least {0 9.0 100 4.0 480 2.0}
} -result {480 2.0}

test post-4.5 {nothing to pick from fails} -body {
    orcalu::post::greatest {}
} -returnCodes error -result "there is nothing to pick from"

test post-4.6 {a value that is not a number fails} -body {
    orcalu::post::least {0 1.0 100 x}
} -returnCodes error -result "100: 'x' is not a finite number"

# -----------------------------------------------------------------------------
# Post scripts of the preamplifier's benches
# -----------------------------------------------------------------------------

proc gain_lines {weight} {
    set lines {}
    set code 0
    foreach gain [gains $weight] {
        lappend lines [format "gain_code%d = %.9e" $code $gain]
        incr code
    }
    return $lines
}

test post-5.1 {the gain bench's post script gives the DNL of its 64 gains} -body {
    set figures [preamp::benches::post gain [folder gain [gain_lines 32.3]]]
    list [round4 [dict get $figures dnl_lsb]] [dict get $figures dnl_step_code]
} -result {0.3000 32}

test post-5.2 {a gain missing from the log fails} -body {
    preamp::benches::post gain [folder gain_short [lreplace [gain_lines 32] 37 37]]
} -returnCodes error -result "figure gain_code37 is missing"

test post-5.3 {a garbled gain fails} -body {
    preamp::benches::post gain [folder gain_garbled [lreplace [gain_lines 32] 20 20 "gain_code20 = 1.2.5"]]
} -returnCodes error -result "figure gain_code20 has no readable value: 'gain_code20 = 1.2.5'"

test post-5.4 {a run folder without its log fails} -body {
    file mkdir [file join $runs empty]
    preamp::benches::post gain [file join $runs empty]
} -returnCodes error -match glob -result "*empty/run.log is missing"

# Charges of every run of the linearity bench, each the ideal one times
# scale, with the output settled by settle uA.
proc linearity_lines {{scale {}} {settle {}}} {
    set lines {}
    dict for {name run} $preamp::benches::runs {
        foreach charge $preamp::benches::charges_fc {
            set tag [preamp::benches::pulse_tag $name $charge]
            set factor [expr {[dict exists $scale $tag] ? [dict get $scale $tag] : 1.0}]
            set left [expr {[dict exists $settle $tag] ? [dict get $settle $tag] : 0.0}]
            set ideal [expr {[dict get $run code] / 16.0 * $charge * $factor}]
            lappend lines "q_$tag = [format %.6e $ideal]" "settle_$tag = [format %.6e $left]"
        }
    }
    return $lines
}

test post-5.5 {the linearity post script names each run's INL} -body {
    set figures [preamp::benches::post linearity [folder linear [linearity_lines]]]
    lmap {name value} $figures {format "%s %.4f" $name $value}
} -result {{inl_pct 0.0000} {charge_error_pct_code16 0.0000} {inl_code63_pct 0.0000} {charge_error_pct_code63 0.0000} {inl_out060_pct 0.0000} {charge_error_pct_out060 0.0000} {inl_out120_pct 0.0000} {charge_error_pct_out120 0.0000}}

test post-5.6 {a bent point of one run shows in that run's INL alone} -body {
    set figures [preamp::benches::post linearity [folder bent [linearity_lines {code63_2400 1.05}]]]
    list [round4 [dict get $figures inl_pct]] [expr {[dict get $figures inl_code63_pct] > 1.0}]
} -result {0.0000 1}

# The output must be back within 0.1 % of the pulse's ideal current of its
# rest value when the next pulse comes: 0.016 uA after 160 fC at code 16.
test post-5.7 {an output just settled enough passes} -body {
    dict get [preamp::benches::post linearity [folder settled [linearity_lines {} {code16_0160 0.0159}]]] inl_pct
} -result 0.0

test post-5.8 {an output just past the settling limit fails} -body {
    preamp::benches::post linearity [folder unsettled [linearity_lines {} {code16_0160 -0.0161}]]
} -returnCodes error -match glob -result "run code16: the output is still -0.0161 uA off its rest when the pulse after 160 fC comes*"

test post-5.9 {a charge missing from the log fails} -body {
    preamp::benches::post linearity [folder linear_short [lrange [linearity_lines] 0 end-2]]
} -returnCodes error -result "figure q_out120_4800 is missing"

test post-5.10 {a garbled charge fails} -body {
    preamp::benches::post linearity [folder linear_garbled [lreplace [linearity_lines] 4 4 "q_code16_0640 = 6.4e+02x"]]
} -returnCodes error -result "figure q_code16_0640 has no readable value: 'q_code16_0640 = 6.4e+02x'"

# Curves of every code and standing current of the transfer bench, each a
# second-order low pass of the damping given.
proc transfer_folder {name dampings {skip {}}} {
    set path [file join $::runs $name]
    file delete -force $path
    file mkdir $path
    foreach code $preamp::benches::codes {
        foreach current $preamp::benches::currents_ua {
            set file [preamp::benches::curve_name $code $current]
            if {$file eq $skip} {
                continue
            }
            set zeta [expr {[dict exists $dampings $code,$current] ? [dict get $dampings $code,$current] : 1.0}]
            curve_file [file join $path $file] [list second_order 2e7 $zeta]
        }
    }
    return $path
}

test post-5.11 {the worst peaking of code 16 is the row's, at its standing current} -body {
    set figures [preamp::benches::post transfer [transfer_folder transfer {16,200 0.3 16,400 0.5}]]
    list [round4 [dict get $figures peaking_db]] [dict get $figures peaking_at_ua] \
        [round4 [dict get $figures peaking_code63_db]]
} -result [list [round4 [dict get [orcalu::post::peaking \
    [orcalu::post::curve [curve_file [file join $runs zeta03.txt] {second_order 2e7 0.3}] 201]] peaking_db]] 200 0.0000]

test post-5.12 {a missing curve fails the transfer post script} -body {
    preamp::benches::post transfer [transfer_folder transfer_short {} transfer_c63_i480.txt]
} -returnCodes error -result "curve transfer_c63_i480.txt is missing"

# A startup log with the operating point at 70 uA, each run's supply
# current from currents and every node at its operating point but for in
# after the last run, off by in_shift.
proc startup_lines {currents {in_shift 0} {skip ""} {runs {ramp1 ramp1_wake}}} {
    set nodes {in 0.588 nd 1.4529 pg 0.8897 vg1 1.4289}
    set lines [list "idd_op_ua = 7.000000e+01"]
    foreach {node value} $nodes {
        lappend lines [format "%s_op_v = %.6e" $node $value]
    }
    foreach run $runs current $currents {
        lappend lines [format "idd_%s_ua = %.6e" $run $current]
        foreach {node value} $nodes {
            if {$node eq "in" && $run eq [lindex $runs end]} {
                set value [expr {$value + $in_shift}]
            }
            lappend lines [format "%s_%s_v           =  %.6e" $node $run $value]
        }
    }
    if {$skip eq ""} {
        return $lines
    }
    return [lsearch -all -inline -not -glob $lines "$skip *"]
}

proc startup_error {lines {bench startup}} {
    set figures [preamp::benches::post $bench [folder $bench $lines]]
    return [format %.4f [dict get $figures startup_idd_error_pct]]
}

# 70 uA less 1.407 uA is 2.01 % off, and 1.393 uA is 1.99 %.
test post-5.13 {a supply current just past 2 % off reads past the startup row} -body {
    list [startup_error [startup_lines {70 68.593}]] [startup_error [startup_lines {71.393 70}]]
} -result {2.0100 1.9900}

test post-5.14 {the worst run is taken whichever comes first} -body {
    list [startup_error [startup_lines {72.1 69.3}]] [startup_error [startup_lines {69.3 72.1}]]
} -result {3.0000 3.0000}

test post-5.15 {a block that never started reads 100 % off} -body {
    startup_error [startup_lines {0 70}]
} -result 100.0000

test post-5.16 {the largest node shift is reported in mV, either sign} -body {
    set up [preamp::benches::post startup [folder startup [startup_lines {70 70} 0.0123]]]
    set down [preamp::benches::post startup [folder startup [startup_lines {70 70} -0.0123]]]
    list [format %.2f [dict get $up startup_node_shift_mv]] [format %.2f [dict get $down startup_node_shift_mv]]
} -result {12.30 12.30}

test post-5.17 {a startup log short of one run's current fails} -body {
    preamp::benches::post startup [folder startup [startup_lines {70 70} 0 idd_ramp1_wake_ua]]
} -returnCodes error -result "figure idd_ramp1_wake_ua is missing"

test post-5.18 {a startup log short of a node fails} -body {
    preamp::benches::post startup [folder startup [startup_lines {70 70} 0 pg_ramp1_v]]
} -returnCodes error -result "figure pg_ramp1_v is missing"

test post-5.19 {a garbled supply current fails} -body {
    set lines [startup_lines {70 70}]
    lset lines [lsearch -glob $lines idd_ramp1_ua*] "idd_ramp1_ua = 7.0e+01x"
    preamp::benches::post startup [folder startup $lines]
} -returnCodes error -result "figure idd_ramp1_ua has no readable value: 'idd_ramp1_ua = 7.0e+01x'"

test post-5.20 {an operating point without current fails} -body {
    set lines [startup_lines {70 70}]
    lset lines 0 "idd_op_ua = 0.000000e+00"
    preamp::benches::post startup [folder startup $lines]
} -returnCodes error -result "the operating point draws 0 uA; a started block draws current"

test post-5.20.1 {the 100 us bench reads its own two runs} -body {
    startup_error [startup_lines {70 68.593} 0 "" {ramp100 ramp100_wake}] startup_slow
} -result 2.0100

test post-5.20.2 {the 1 us bench's post on a 100 us log fails} -body {
    preamp::benches::post startup [folder startup [startup_lines {70 70} 0 "" {ramp100 ramp100_wake}]]
} -returnCodes error -result "figure idd_ramp1_ua is missing"

test post-5.21 {the startup row's limit is 2 %} -body {
    set text [orcalu::text [file join $root signoff preamp.toml] "signoff/preamp.toml is missing"]
    regexp {name\s*=\s*"startup_idd_error"\s*\nfigure\s*=\s*"startup\.startup_idd_error_pct"\s*\nmax\s*=\s*(\S+)} $text -> limit
    set limit
} -result 2.0

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc post_command {folder bench} {
    set command [list [info nameofexecutable] [file join $::root bin orcalu] post preamp $bench]
    if {$folder eq ""} {
        set command [linsert $command 0 env -u SIGNOFF_DIR]
    } else {
        set command [linsert $command 0 env SIGNOFF_DIR=$folder]
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        return "failed: [lindex [split $output \n] 0]"
    }
    return $output
}

test post-6.1 {orcalu post prints the figures as name = value} -body {
    post_command [folder cli [gain_lines 32.3]] gain
} -match regexp -result {^dnl_lsb\s+= 0\.3\ndnl_step_code\s+= 32$}

test post-6.2 {orcalu post without SIGNOFF_DIR fails} -body {
    post_command "" gain
} -result "failed: orcalu: SIGNOFF_DIR is not set; the post script reads the run folder it names"

test post-6.3 {orcalu post on a missing run folder fails} -body {
    post_command [file join $runs nowhere] gain
} -match glob -result "failed: orcalu: run folder *nowhere is missing"

test post-6.4 {orcalu post of a bench without a post script fails} -body {
    post_command [folder cli_zin {}] zin
} -result "failed: orcalu: bench zin has no post script (benches with one: gain, linearity, transfer, startup, startup_slow, wakeup, wakeup_full)"

# -----------------------------------------------------------------------------
# Wake-up: the errors, settling and worst error of a train
# -----------------------------------------------------------------------------

set train {125 375 625 875 1125 1375 1625 1875 2125 2375}

test post-8.1 {errors are in % of the same pulse's settled response} -body {
    lmap error [orcalu::post::errors {99 102 50} {100 100 40}] {format %.3f $error}
} -result {-1.000 2.000 25.000}

test post-8.2 {a settled response that is not positive fails} -body {
    orcalu::post::errors {1 2} {1 -2}
} -returnCodes error -result "a settled response of -2 is not positive"

test post-8.3 {more responses than settled ones fail} -body {
    orcalu::post::errors {1 2 3} {1 2}
} -returnCodes error -result "3 responses but 2 settled responses"

test post-8.4 {a garbled response fails} -body {
    orcalu::post::errors {1 nan} {1 2}
} -returnCodes error -result "responses: 'nan' is not a finite number"

test post-8.5 {the train settles at its first pulse from which every later one is within} -body {
    dict get [orcalu::post::settle $train {-80 -20 -5 -1.2 -0.9 0.5 0.2 0.1 0 0} 1.0] time
} -result 1125

test post-8.6 {an error at the limit is within} -body {
    dict get [orcalu::post::settle $train {-80 -20 -5 -1.0 -0.9 0.5 0.2 0.1 0 0} 1.0] time
} -result 875

test post-8.7 {an error just past the limit is not} -body {
    dict get [orcalu::post::settle $train {-80 -20 -5 -1.0001 -0.9 0.5 0.2 0.1 0 0} 1.0] time
} -result 1125

test post-8.8 {a later excursion past the limit moves the settling after it} -body {
    dict get [orcalu::post::settle $train {-80 -0.5 0.5 0.2 -1.5 0.5 0.2 0.1 0 0} 1.0] time
} -result 1375

test post-8.9 {an excursion above counts as one below} -body {
    dict get [orcalu::post::settle $train {-80 -0.5 0.5 0.2 1.5 0.5 0.2 0.1 0 0} 1.0] time
} -result 1375

test post-8.10 {a train still off at its last pulse has not settled} -body {
    set result [orcalu::post::settle $train {-80 -20 -5 -4 -3 -2 -1.5 -1.4 -1.3 -1.2} 1.0]
    list [dict get $result time] [dict get $result settled]
} -result {2625 0}

test post-8.11 {a train within from its first pulse settles there} -body {
    dict get [orcalu::post::settle $train {0 0 0 0 0 0 0 0 0 0} 1.0] time
} -result 125

test post-8.12 {starts out of order fail} -body {
    orcalu::post::settle {125 375 250} {0 0 0} 1.0
} -returnCodes error -result "pulse starts must rise, but 250 follows 375"

test post-8.13 {an uneven train fails} -body {
    orcalu::post::settle {125 375 700} {0 0 0} 1.0
} -returnCodes error -result "a regular train is evenly spaced, but its pulses are 250 and 325 apart"

test post-8.14 {fewer errors than pulses fail} -body {
    orcalu::post::settle {125 375 625} {0 0} 1.0
} -returnCodes error -result "3 pulse starts but 2 errors"

test post-8.15 {a limit that is not positive fails} -body {
    orcalu::post::settle {125 375} {0 0} 0
} -returnCodes error -result "the limit must be positive, not 0"

test post-8.16 {the worst error from ready on, the larger one last} -body {
    set worst [orcalu::post::after_ready {{1875 -5} {2000 0.6} {2125 -0.9} {2375 0.1}} 2000]
    list [dict get $worst error_pct] [dict get $worst at]
} -result {0.9 2125}

test post-8.17 {the worst error from ready on, the larger one first} -body {
    set worst [orcalu::post::after_ready {{1875 -5} {2000 -0.9} {2125 0.6} {2375 0.1}} 2000]
    list [dict get $worst error_pct] [dict get $worst at]
} -result {0.9 2000}

test post-8.18 {of two equal errors the earlier pulse is named} -body {
    dict get [orcalu::post::after_ready {{2125 0.7} {2000 -0.7}} 2000] at
} -result 2125

test post-8.19 {a pulse just before ready does not count} -body {
    dict get [orcalu::post::after_ready {{1999.9 -5} {2125 0.2}} 2000] error_pct
} -result 0.2

test post-8.20 {no response from ready on fails} -body {
    orcalu::post::after_ready {{1875 0.1} {1999 0.2}} 2000
} -returnCodes error -result "no response starts at or after ready (2000), so the error from ready on is not known"

test post-8.21 {a garbled pulse fails} -body {
    orcalu::post::after_ready {{2000 0.1 3}} 2000
} -returnCodes error -result "a pulse is a start and an error, not '2000 0.1 3'"

test post-8.22 {the spread of settled responses from their mean} -body {
    format %.3f [dict get [orcalu::post::spread {99 100 101 100}] spread_pct]
} -result 1.000

test post-8.23 {settled responses that average below zero fail} -body {
    orcalu::post::spread {-1 -2}
} -returnCodes error -result "the settled responses average -1.5, which is not positive"

# -----------------------------------------------------------------------------
# Wake-up: the bench's post script on written run logs
# -----------------------------------------------------------------------------

# A run.log of the sign-off form of the wakeup bench.  Every awake response
# is 640 fC, except the first pulse of a train, which has no pulse before
# it and gives 620 fC.  errors holds a list of errors in % for any reading,
# one a pulse; the others answer as settled.  nd holds the highest nd less
# vdd of any run's sleeps (default -0.25 V).  skip names a figure left out,
# and garble one printed as text.
proc wake_log {name {errors {}} {nd {}} {skip {}} {garble {}}} {
    set runs [preamp::benches::wake_runs wakeup]
    set lines {}
    set settled {}
    for {set pulse 0} {$pulse < 10} {incr pulse} {
        lappend settled [expr {$pulse == 0 ? 620e-15 : 640e-15}]
    }
    dict for {run spec} $runs {
        lappend lines "iq_$run = 1.7e-05"
        set sleeps [expr {[llength [preamp::benches::wake_events [dict get $spec case]]] / 2}]
        for {set sleep 1} {$sleep <= $sleeps} {incr sleep} {
            set value [expr {[dict exists $nd $run] ? [dict get $nd $run] : -0.25}]
            lappend lines "nd_vdd_${run}_$sleep = $value at= 1e-06"
        }
        foreach reading [dict get $spec readings] {
            lassign $reading reading_name command starts
            set q 0.0
            set index 0
            lappend lines "qo_${reading_name}_0 = $q"
            foreach start $starts {
                set error 0.0
                if {[dict exists $errors $reading_name]} {
                    set error [lindex [dict get $errors $reading_name] $index]
                }
                set q [expr {$q + [lindex $settled $index] * (1 + $error / 100.0) / $preamp::benches::qout_f}]
                incr index
                lappend lines [format "qo_%s_%d = %.12e" $reading_name $index $q]
            }
        }
    }
    set kept {}
    foreach line $lines {
        set figure [lindex $line 0]
        if {$figure eq $skip} {
            continue
        }
        if {$figure eq $garble} {
            set line "$figure = not-a-number"
        }
        lappend kept $line
    }
    return [folder $name $kept]
}

proc wake_figures {args} {
    return [preamp::benches::post wakeup [wake_log {*}$args]]
}

set settling {-80 -20 -5 -1.5 -0.6 0.3 0.1 0 0 0}

test post-9.1 {a block that is settled at once wakes at the first pulse} -body {
    set figures [wake_figures wake_settled]
    list [dict get $figures wake_us] [dict get $figures wake_error_pct] \
        [dict get $figures wake_us_second63] [dict get $figures wake_us_first16]
} -result {0.125 0.0 0.125 0.125}

test post-9.2 {each case's settling is read on its own train} -body {
    set figures [wake_figures wake_cases [dict create first16 $settling aborted63 \
        {-80 -20 -5 -4 -3 -2 -1.5 -1.01 -0.2 0.1}]]
    list [dict get $figures wake_us_first16] [dict get $figures wake_us_first63] \
        [dict get $figures wake_us_aborted63] [dict get $figures wake_us]
} -result {1.125 0.125 2.125 2.125}

test post-9.3 {the slowest case sets wake_us when it comes first} -body {
    set figures [wake_figures wake_first_slow [dict create first16 {-80 -20 -5 -4 -3 -2 -1.5 -1.01 -0.2 0.1} \
        aborted63 $settling]]
    list [dict get $figures wake_us] [dict get $figures wake_us_aborted63]
} -result {2.125 1.125}

test post-9.4 {a pulse at the ready edge just past the limit fails the error} -body {
    set figures [wake_figures wake_ready_past [dict create second63_ready {1.001}]]
    list [format %.4f [dict get $figures wake_error_pct]] [format %.4f [dict get $figures wake_error_pct_second63]] \
        [dict get $figures wake_us]
} -result {1.0010 1.0010 0.125}

test post-9.5 {a pulse at the ready edge is held to the awake run's first pulse} -body {
    set figures [wake_figures wake_ready_within [dict create first16_ready {0.999}]]
    format %.4f [dict get $figures wake_ready_error_pct_first16]
} -result 0.9990

test post-9.6 {a train pulse after ready just past the limit sets the error} -body {
    set figures [wake_figures wake_train_past [dict create first63 {0 0 0 0 0 0 0 0 -1.0002 0.3}]]
    list [format %.4f [dict get $figures wake_error_pct_first63]] [dict get $figures wake_us_first63]
} -result {1.0002 2.375}

test post-9.7 {the worst error of the cases, the larger one first} -body {
    set figures [wake_figures wake_error_first [dict create first16_ready {0.8} aborted63_ready {-0.3}]]
    format %.4f [dict get $figures wake_error_pct]
} -result 0.8000

test post-9.8 {the worst error of the cases, the larger one last} -body {
    set figures [wake_figures wake_error_last [dict create first16_ready {0.3} aborted63_ready {-0.8}]]
    format %.4f [dict get $figures wake_error_pct]
} -result 0.8000

test post-9.9 {the highest nd over the supply, the higher one first and last} -body {
    list [dict get [wake_figures wake_nd_first {} [dict create first16 0.4 second63 0.1]] wake_nd_over_vdd_v] \
        [dict get [wake_figures wake_nd_last {} [dict create second63 0.1 aborted63_ready 0.4]] wake_nd_over_vdd_v]
} -result {0.4 0.4}

test post-9.10 {an awake run whose pulses differ by a tenth of the limit cannot read the wake} -body {
    wake_figures wake_unsettled [dict create awake63 {0 0 0 0 0 0.12 0 0 0 0}]
} -returnCodes error -match glob -result "the awake run at code 63 answers its pulses up to 0.1*"

test post-9.11 {a missing figure fails} -body {
    wake_figures wake_missing {} {} qo_second63_4
} -returnCodes error -result "figure qo_second63_4 is missing"

test post-9.12 {a garbled figure fails} -body {
    wake_figures wake_garbled {} {} {} qo_aborted63_ready_1
} -returnCodes error -result "figure qo_aborted63_ready_1 has no readable value: 'qo_aborted63_ready_1 = not-a-number'"

test post-9.13 {an empty run log fails} -body {
    preamp::benches::post wakeup [folder wake_empty {}]
} -returnCodes error -match glob -result "figure * is missing"

cleanupTests
