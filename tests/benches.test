# =============================================================================
# benches.test   bench decks and post scripts on stand-ins of known answer
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set runs   [file join $root build tests benches]
set limits [file join $root signoff preamp.limits.toml]
set tt     [orcalu::spec::corner $limits tt]
file delete -force $runs
file mkdir $runs

source [file join $root blocks preamp benches.tcl]

proc slurp {path} {
    return [orcalu::text $path "$path is missing"]
}

# A committed bench deck at tt with the netlist given in place of the
# block's, run in its own folder.
proc bench_job {name bench netlist names} {
    set text [slurp [file join $::root views preamp benches $bench.spice]]
    set lines [split $text \n]
    set deck [orcalu::sim::deck [lindex $lines 0] $::tt [join [lrange $lines 1 end] \n] [list $netlist]]
    return [list [file join $::runs $name] $deck $names]
}

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# The replica check reads the devices of the committed schematic at rest,
# beside the linearity bench's single fingers on copies of their voltages.
set replica_lines {}
foreach line [split [slurp [file join $root views preamp benches linearity.spice]] \n] {
    if {[regexp {^(e\w+|xrep_\w+)\s} $line]} {
        lappend replica_lines $line
    }
}
set replica_body [join [list \
    "vdd  vdd 0 {vdd}" "vpd  pd  0 0" "vg0  g0  0 0" "vg1  g1  0 0" "vg2  g2  0 0" \
    "vg3  g3  0 0" "vg4  g4  0 {vdd}" "vg5  g5  0 0" "vout out 0 0.9" \
    "idet in 0 dc 0" "cdet in 0 10p" \
    "xdut vdd 0 in out pd g0 g1 g2 g3 g4 g5 preamp" {*}$replica_lines \
    "vcheck_d check_d 0 0.3" "vcheck_g check_g 0 0.6" \
    "xcheck_mb1 check_d check_g 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=1" \
    "vcheck_m1d check_m1d 0 1.4" "vcheck_m1s check_m1s 0 0.3" \
    "xcheck_m1 check_m1d check_m1d check_m1s 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.25" \
    "vcheck_mfs check_mfs 0 0.9" \
    "xcheck_mf vdd check_m1d check_mfs check_mfs sky130_fd_pr__nfet_01v8 w=2.0 l=0.5" \
    ".control" "op" \
    "let vdsat_mb1 = @m.xdut.xmb1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
    "let vdsat_mb1_finger = @m.xrep_mb1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
    "let vdsat_m1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
    "let vdsat_m1_finger = @m.xrep_m1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
    "let id_mf = @m.xdut.xmf.msky130_fd_pr__nfet_01v8\[id\]" \
    "let id_mf_finger = @m.xrep_mf.msky130_fd_pr__nfet_01v8\[id\]" \
    "print vdsat_mb1 vdsat_mb1_finger vdsat_m1 vdsat_m1_finger id_mf id_mf_finger" \
    "let check_mb1 = 0.3 - @m.xcheck_mb1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
    "let check_m1 = 1.1 - @m.xcheck_m1.msky130_fd_pr__nfet_01v8\[vdsat\]" \
    "let check_mf = @m.xcheck_mf.msky130_fd_pr__nfet_01v8\[id\] * 16e6" \
    "print check_mb1 check_m1 check_mf" \
    ".endc" ".end"] \n]
set replica_names {vdsat_mb1 vdsat_mb1_finger vdsat_m1 vdsat_m1_finger id_mf id_mf_finger
    check_mb1 check_m1 check_mf}

# The ringing stand-in's response to the largest pulse alone, written out
# whole for the undershoot to be read from it here.
set step_body [join [list \
    "vdd  vdd 0 {vdd}" "vpd  pd  0 0" "vout out 0 0.9" \
    "idet in 0 pwl(0 0 100n 0 101n 480u 110n 480u 111n 0)" "cdet in 0 10p" \
    "xdut vdd 0 in out pd 0 0 0 0 vdd 0 preamp" \
    ".control" "tran 0.01n 400n 0 0.01n" "let iout = i(vout)" \
    "wrdata step.txt iout" "meas tran supply find v(vdd) at=1n" ".endc" ".end"] \n]

# The start-up copy of the committed schematic has its start-up device's
# gate on vss, so only the operating point finds the core running.
set schematic [file join $root views preamp preamp.spice]
set startup_names {idd_op_ua idd_ramp1_ua idd_ramp1_wake_ua}
set slow_names {idd_op_ua idd_ramp100_ua idd_ramp100_wake_ua}
set dead [file join $runs no_startup.spice]
if {![regsub -line {^(xsus pc) su (vss vss )} [slurp $schematic] {\1 vss \2} dead_text]} {
    error "the committed schematic has no start-up device xsus on pc and su"
}
set channel [open $dead w]
puts -nonewline $channel $dead_text
close $channel

set jobs [list \
    [bench_job startup startup $schematic $startup_names] \
    [bench_job startup_dead startup $dead $startup_names] \
    [bench_job startup_slow startup_slow $schematic $slow_names] \
    [bench_job startup_slow_dead startup_slow $dead $slow_names] \
    [bench_job linearity linearity [file join $cases standin_square_law.sp] \
        {q_code16_4800 q_out120_4800 peak_pct_code16 undershoot_pct_code16 in_min_v_code16
         nd_in_min_v_code16 mb1_margin_v_code16 m1_margin_v_code16 mf_min_ua_code16}] \
    [bench_job ringing linearity [file join $cases standin_second_order.sp] \
        {peak_pct_code16 undershoot_pct_code16}] \
    [list [file join $runs step] \
        [orcalu::sim::deck "* step" $tt $step_body [list [file join $cases standin_second_order.sp]]] \
        supply] \
    [bench_job transfer transfer [file join $cases standin_second_order.sp] {}] \
    [bench_job gain gain [file join $cases standin_planted_bit.sp] {gain_code32 gain_code63}] \
    [list [file join $runs replica] \
        [orcalu::sim::deck "* replicas" $tt $replica_body [list [file join $root views preamp preamp.spice]]] \
        $replica_names] \
    [bench_job match match $schematic {gain_code16 gain_code63 mirror_rest_ua}] \
    [bench_job wake200 wakeup [file join $cases standin_wake_200n.sp] {iq_awake16 qo_second63_ready_1}] \
    [bench_job wake400 wakeup [file join $cases standin_wake_400n.sp] {iq_awake16 qo_second63_ready_1}]]

# The transfer deck writes its curves to files and prints no figure, so
# its run is made to print the operating point's supply for the pool to
# check.
lset jobs 7 1 [string map {"let vh = v(vdd)" "let vh = v(vdd)\nprint vh"} [lindex $jobs 7 1]]
lset jobs 7 2 vh

# The match run also prints the current of the 16 input units, which only
# the schematic's device names reach.
set units {}
for {set unit 0} {$unit < 16} {incr unit} {
    lappend units "@m.xdut.xmd$unit.msky130_fd_pr__pfet_01v8\[id\]"
}
set match_job [lsearch -index 0 $jobs [file join $runs match]]
lset jobs $match_job 1 [string map [list "\n.endc" \
    "\nlet md_ua = abs([join $units { + }]) * 1e6\nprint md_ua\n.endc"] [lindex $jobs $match_job 1]]
lset jobs $match_job 2 {gain_code16 mirror_rest_ua md_ua}

# each run on its own, so one failed run leaves the others' results
set results [dict create]
set failures [dict create]
foreach job $jobs {
    if {[catch {orcalu::pool::run [list $job]} result]} {
        dict set failures [lindex $job 0] $result
    } else {
        set results [dict merge $results $result]
    }
}

proc ran {name} {
    set folder [file join $::runs $name]
    if {![dict exists $::results $folder]} {
        error "the $name run failed: [dict get $::failures $folder]"
    }
    return [dict get $::results $folder]
}

# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

# The stand-in adds 215.5 /A times the square of the detector current.  A
# 10 ns pulse of charge Q with 1 ns edges has 9.667 ns times (Q / 10 ns)^2
# as the integral of its square current, so the output gains c Q^2 with
# c = 215.5 * 9.667e-9 * 1e-14 / 1e-15 = 2.0832e-5 /fC (480 fC at 4800 fC).
# x^2 at the seven charges lies at most 2.9636e6 fC^2 (at 2400 fC) from its
# least-squares line, which reaches 2.0143e7 fC^2 at 4800 fC, so the INL is
# 100 * c * 2.9636e6 / (4800 + c * 2.0143e7) = 1.183 % of full scale.
test benches-1.1 {the linearity bench gives the INL of a planted square law} -body {
    ran linearity
    set figures [preamp::benches::post linearity [file join $runs linearity]]
    within [dict get $figures inl_pct] 1.183 0.03
} -result 1

test benches-1.2 {the linearity bench gives the planted 10 % excess at 4800 fC} -body {
    ran linearity
    set figures [preamp::benches::post linearity [file join $runs linearity]]
    format %.1f [dict get $figures charge_error_pct_code16]
} -result 10.0

test benches-1.3 {the stand-in's 5 uA at rest is taken off every charge} -body {
    within [dict get [ran linearity] q_out120_4800] [expr {4800 + 2.0832e-5 * 4800 ** 2}] 0.002
} -result 1

# At 4800 fC the stand-in's output peaks at 480 uA plus 215.5 /A times its
# square, 529.7 uA or 110.3 % of the ideal, and returns to rest without an
# undershoot.  Its input sits at 0.3 V and its nd at 1.4 V.
test benches-1.4 {the linearity bench's figures at 4800 fC on the stand-in} -body {
    set figures [ran linearity]
    list [format %.1f [dict get $figures peak_pct_code16]] \
        [format %.2f [dict get $figures undershoot_pct_code16]] \
        [format %.3f [dict get $figures in_min_v_code16]] \
        [format %.3f [dict get $figures nd_in_min_v_code16]]
} -result {110.3 0.00 0.300 1.100}

# The ringing stand-in overshoots and then undershoots its rest.  The same
# pulse alone, read point by point here, must give the bench's figures.
proc step_figures {} {
    ran step
    set peak 0.0
    set least 0.0
    foreach line [split [string trim [slurp [file join $::runs step step.txt]]] \n] {
        lassign $line time current
        if {$current > $peak} {
            set peak $current
            set least $current
        } elseif {$current < $least} {
            set least $current
        }
    }
    return [list [expr {$peak / 480e-6 * 100}] [expr {-$least / $peak * 100}]]
}

test benches-1.5 {the peak of a ringing stand-in agrees with a second run} -body {
    lassign [step_figures] peak undershoot
    within [dict get [ran ringing] peak_pct_code16] $peak 0.01
} -result 1

test benches-1.6 {the undershoot of a ringing stand-in agrees with a second run} -body {
    lassign [step_figures] peak undershoot
    list [expr {$undershoot > 5}] [within [dict get [ran ringing] undershoot_pct_code16] $undershoot 0.02]
} -result {1 1}

# The square-law stand-in holds in at 0.3 V, nd and vg1 at 1.4 V, pg at
# 0.9 V and nb at 0.6 V, so the single fingers sit where the lone devices
# of the replica run do.
test benches-1.7 {the saturation margins and follower current of the stand-in} -body {
    set figures [ran linearity]
    set check [ran replica]
    list [within [dict get $figures mb1_margin_v_code16] [dict get $check check_mb1] 0.01] \
        [within [dict get $figures m1_margin_v_code16] [dict get $check check_m1] 0.01] \
        [within [dict get $figures mf_min_ua_code16] [dict get $check check_mf] 0.01]
} -result {1 1 1}

# -----------------------------------------------------------------------------
# Transfer
# -----------------------------------------------------------------------------

# With the 10 pF detector the stand-in's 70 Ohm and 100 nH give
# fn = 1 / (2 pi sqrt(L C)) = 159.15 MHz and zeta = R/2 sqrt(C/L) = 0.35.
# It peaks 1 / (2 zeta sqrt(1 - zeta^2)) = 1.5250, which is 3.666 dB, and
# falls 3 dB at fn sqrt(1 - 2 zeta^2 + sqrt((1 - 2 zeta^2)^2 + 1)),
# 225.5 MHz.  The sweep's 40 points a decade read the peak up to 0.02 dB
# low.
test benches-2.1 {the transfer bench gives the peaking of a known damping} -body {
    ran transfer
    set figures [preamp::benches::post transfer [file join $runs transfer]]
    expr {abs([dict get $figures peaking_db] - 3.666) < 0.05}
} -result 1

test benches-2.2 {the transfer bench gives the 3 dB point of a known damping} -body {
    ran transfer
    set figures [preamp::benches::post transfer [file join $runs transfer]]
    within [dict get $figures bw_mhz] 225.5 0.01
} -result 1

# -----------------------------------------------------------------------------
# Gain steps
# -----------------------------------------------------------------------------

# Bit 5 at 32.3 units makes the step from code 31 to 32 1.3 LSB.
test benches-3.1 {the gain bench gives the DNL of a planted bit weight} -body {
    ran gain
    set figures [preamp::benches::post gain [file join $runs gain]]
    list [format %.3f [dict get $figures dnl_lsb]] [dict get $figures dnl_step_code]
} -result {0.300 32}

# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

test benches-5.1 {the committed schematic starts from every ramp within the row} -body {
    lmap bench {startup startup_slow} {
        ran $bench
        set figures [preamp::benches::post $bench [file join $runs $bench]]
        expr {[dict get $figures startup_idd_error_pct] < 2.0}
    }
} -result {1 1}

# Without its start-up device the core stays off after each ramp and draws
# leakage only, about 100 % below the operating point.
test benches-5.2 {a copy without start-up reads about 100 % off after every ramp} -body {
    set far {}
    foreach {bench ramps} {startup {ramp1 ramp1_wake} startup_slow {ramp100 ramp100_wake}} {
        ran ${bench}_dead
        set figures [preamp::benches::post $bench [file join $runs ${bench}_dead]]
        foreach run $ramps {
            lappend far [expr {[dict get $figures startup_idd_error_${run}_pct] > 99.0}]
        }
    }
    set far
} -result {1 1 1 1}

test benches-5.3 {both copies find the same operating point} -body {
    within [dict get [ran startup_dead] idd_op_ua] [dict get [ran startup] idd_op_ua] 0.001
} -result 1

# -----------------------------------------------------------------------------
# Single fingers of the linearity bench
# -----------------------------------------------------------------------------

test benches-4.1 {MB1's single finger has the saturation voltage of the whole device} -body {
    set figures [ran replica]
    within [dict get $figures vdsat_mb1_finger] [dict get $figures vdsat_mb1] 0.02
} -result 1

test benches-4.2 {M1's single finger has the saturation voltage of the whole device} -body {
    set figures [ran replica]
    within [dict get $figures vdsat_m1_finger] [dict get $figures vdsat_m1] 0.02
} -result 1

test benches-4.3 {MF's single finger times its fingers carries MF's current} -body {
    set figures [ran replica]
    set fingers [regexp -inline {nf=\d+} [lindex [regexp -inline -line {^xmf .*$} \
        [slurp [file join $root views preamp preamp.spice]]] 0]]
    within [expr {[dict get $figures id_mf_finger] * [string range $fingers 3 end]}] \
        [dict get $figures id_mf] 0.02
} -result 1

# -----------------------------------------------------------------------------
# Matching
# -----------------------------------------------------------------------------

# With out held at nd's voltage the code-16 group carries what the 16 input
# units carry, which a schematic run reads from the units themselves.
test benches-7.1 {the match bench's rest current is the input units' own} -body {
    set figures [ran match]
    list [expr {[dict get $figures md_ua] > 1.0}] \
        [within [dict get $figures mirror_rest_ua] [dict get $figures md_ua] 0.002]
} -result {1 1}

# The code-16 gain of the match bench is the gain bench's, here both on the
# committed schematic at tt.
test benches-7.2 {the match bench's code-16 gain is the gain bench's} -body {
    set check [orcalu::pool::run [list [bench_job gain_schematic gain $schematic gain_code16]]]
    within [dict get [ran match] gain_code16] \
        [dict get $check [file join $runs gain_schematic] gain_code16] 1e-4
} -result 1

# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------

# The wake stand-ins carry w (5 uA + the detector current), where w falls
# to 0 within nanoseconds in the sleep and rises as 1 - exp(-t / tau) from
# the moment pd falls through half the supply, 0.5 ns after the wake
# command.  Against the settled 160 fC, a pulse starting s ns after the
# wake command therefore loses 5 uA tau exp(-(s - 0.5) / tau) (1 -
# exp(-250 / tau)) of rest current over its window and the pulse's charge
# weighted by exp(-(t - 0.5) / tau), which is integrated here over the
# 1 ns edges and 9 ns top of 16 uA.
proc standin_error {start tau} {
    set rest [expr {5e-6 * $tau * 1e-9 * exp(-($start - 0.5) / $tau) * (1 - exp(-250.0 / $tau))}]
    set lost 0.0
    set step 0.001
    for {set index 0} {$index < 11000} {incr index} {
        set t [expr {($index + 0.5) * $step}]
        set current [expr {$t < 1 ? 16e-6 * $t : ($t < 10 ? 16e-6 : 16e-6 * (11 - $t))}]
        set lost [expr {$lost + $current * exp(-($start + $t - 0.5) / $tau) * $step * 1e-9}]
    }
    return [expr {-100.0 * ($rest + $lost) / 160e-15}]
}

# The first pulse of the train from which every later one is within 1 %,
# in us, or the train's end.
proc standin_wake {tau} {
    set wake 2.625
    foreach start [lreverse {125 375 625 875 1125 1375 1625 1875 2125 2375}] {
        if {abs([standin_error $start $tau]) > 1.0} {
            break
        }
        set wake [expr {$start / 1000.0}]
    }
    return $wake
}

# With tau = 200 ns the rest current's share makes the error 1.97 % at
# 1.125 us and 0.56 % at 1.375 us, so the block is awake at 1.375 us; a
# reading against the waking block's own rest would give 1.125 us, and
# one with tau halved or doubled 0.625 or 2.625 us.
test benches-6.1 {every wake case of the 200 ns stand-in wakes when the hand calculation says} -body {
    ran wake200
    set figures [preamp::benches::post wakeup [file join $runs wake200]]
    list [standin_wake 200] [dict get $figures wake_us] [dict get $figures wake_us_first16] \
        [dict get $figures wake_us_first63] [dict get $figures wake_us_second63] \
        [dict get $figures wake_us_aborted63]
} -result {1.375 1.375 1.375 1.375 1.375 1.375}

test benches-6.2 {the first pulse of the 200 ns stand-in is off as the hand calculation says} -body {
    ran wake200
    set figures [preamp::benches::post wakeup [file join $runs wake200]]
    set expected [standin_error 125 200]
    list [format %.0f $expected] [within [dict get $figures wake_first_error_pct_first63] $expected 0.01] \
        [within [dict get $figures wake_first_error_pct_aborted63] $expected 0.01]
} -result {-291 1 1}

# With tau = 400 ns no pulse of the train is within 1 % (1.80 % at
# 2.375 us), and the pulse at ready is the worst from ready on.
test benches-6.3 {the 400 ns stand-in has not woken by the end of the train} -body {
    ran wake400
    set figures [preamp::benches::post wakeup [file join $runs wake400]]
    list [standin_wake 400] [dict get $figures wake_us] [dict get $figures wake_us_second63]
} -result {2.625 2.625 2.625}

test benches-6.4 {the error at ready of the 400 ns stand-in is the hand calculation's} -body {
    ran wake400
    set figures [preamp::benches::post wakeup [file join $runs wake400]]
    set expected [standin_error 2000 400]
    list [format %.2f $expected] [within [dict get $figures wake_error_pct] [expr {abs($expected)}] 0.01] \
        [within [dict get $figures wake_ready_error_pct_second63] $expected 0.01]
} -result {-4.58 1 1}

test benches-6.5 {the stand-in's nd, 0.4 V under the supply, is read in the sleep} -body {
    ran wake200
    format %.3f [dict get [preamp::benches::post wakeup [file join $runs wake200]] wake_nd_over_vdd_v]
} -result -0.400

cleanupTests
