# =============================================================================
# post.tcl   figures computed from what a bench deck wrote
# =============================================================================

namespace eval orcalu::post {}

proc orcalu::post::numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "$what: [llength $values] values, at least $least are needed"
    }
    foreach value $values {
        if {![orcalu::sim::finite $value]} {
            error "$what: '$value' is not a finite number"
        }
    }
}

# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

# The outputs' worst distance from their least-squares line, in % of full
# scale.  Full scale is the line's value at the largest input, so an output
# that falls as the input rises (a swapped sense) cannot give a figure.
proc orcalu::post::inl {inputs outputs} {
    numbers inputs $inputs 3
    numbers outputs $outputs 3
    if {[llength $inputs] != [llength $outputs]} {
        error "[llength $inputs] inputs but [llength $outputs] outputs"
    }
    set previous ""
    foreach x $inputs {
        if {$previous ne "" && $x <= $previous} {
            error "inputs must rise, but $x follows $previous"
        }
        set previous $x
    }

    set count [llength $inputs]
    set mean_x 0.0
    set mean_y 0.0
    foreach x $inputs y $outputs {
        set mean_x [expr {$mean_x + $x / double($count)}]
        set mean_y [expr {$mean_y + $y / double($count)}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $inputs y $outputs {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set offset [expr {$mean_y - $slope * $mean_x}]
    set full [expr {$offset + $slope * [lindex $inputs end]}]
    if {$slope <= 0 || $full <= 0} {
        error "the output does not rise with the input (slope [format %.4g $slope],\
            line at the largest input [format %.4g $full])"
    }

    set worst 0.0
    set at [lindex $inputs 0]
    foreach x $inputs y $outputs {
        set residual [expr {$y - ($offset + $slope * $x)}]
        if {abs($residual) > abs($worst)} {
            set worst $residual
            set at $x
        }
    }
    return [dict create inl_pct [expr {100.0 * abs($worst) / $full}] at $at \
        residual $worst slope $slope offset $offset full_scale $full]
}

# -----------------------------------------------------------------------------
# Gain steps
# -----------------------------------------------------------------------------

# The worst step between adjacent codes, less one LSB, in LSB.  step is the
# upper code of that step.
proc orcalu::post::dnl {gains lsb} {
    numbers gains $gains 2
    numbers lsb $lsb
    if {$lsb <= 0} {
        error "the LSB must be positive, not $lsb"
    }
    set worst -1.0
    set step 0
    for {set code 1} {$code < [llength $gains]} {incr code} {
        set miss [expr {([lindex $gains $code] - [lindex $gains $code-1]) / $lsb - 1.0}]
        if {abs($miss) > $worst} {
            set worst [expr {abs($miss)}]
            set step $code
        }
    }
    return [dict create dnl_lsb $worst step $step]
}

# -----------------------------------------------------------------------------
# Transfer curves
# -----------------------------------------------------------------------------

# A curve as wrdata writes a real vector of an AC run: one line a point,
# frequency and magnitude.  Every line must read, frequencies must rise and
# the file must hold the points that the sweep asked for.
proc orcalu::post::curve {path points} {
    set text [orcalu::text $path "curve [file tail $path] is missing"]
    set curve {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![orcalu::sim::finite [lindex $fields 0]]
                || ![orcalu::sim::finite [lindex $fields 1]]} {
            error "curve [file tail $path], line $number cannot be read: '[string trim $line]'"
        }
        lassign $fields frequency magnitude
        if {$frequency <= 0 || $magnitude < 0} {
            error "curve [file tail $path], line $number: frequency $frequency and magnitude $magnitude"
        }
        if {[llength $curve] && $frequency <= [lindex $curve end 0]} {
            error "curve [file tail $path], line $number: frequency $frequency does not rise"
        }
        lappend curve [list [expr {double($frequency)}] [expr {double($magnitude)}]]
    }
    if {[llength $curve] != $points} {
        error "curve [file tail $path] holds [llength $curve] points, not $points"
    }
    if {[lindex $curve 0 1] <= 0} {
        error "curve [file tail $path] starts at zero"
    }
    return $curve
}

# The highest point of a curve over its first point, in dB.  A curve whose
# highest point is its last still rises, and its peak lies beyond the sweep.
proc orcalu::post::peaking {curve} {
    if {[llength $curve] < 3} {
        error "a curve of [llength $curve] points has no peaking"
    }
    set low [lindex $curve 0 1]
    set peak $low
    set at [lindex $curve 0 0]
    set index 0
    set last [expr {[llength $curve] - 1}]
    for {set point 1} {$point <= $last} {incr point} {
        lassign [lindex $curve $point] frequency magnitude
        if {$magnitude > $peak} {
            set peak $magnitude
            set at $frequency
            set index $point
        }
    }
    if {$index == $last} {
        error "the curve still rises at [format %.4g $at] Hz, the end of the sweep"
    }
    return [dict create peaking_db [expr {20.0 * log10($peak / $low)}] peak_hz $at]
}

# The first frequency where the curve falls 3 dB below its first point,
# interpolated on log scales.
proc orcalu::post::bandwidth {curve} {
    set low [lindex $curve 0 1]
    set edge [expr {$low / sqrt(2.0)}]
    set previous [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        lassign $point frequency magnitude
        if {$magnitude < $edge} {
            lassign $previous f0 m0
            set share [expr {log($m0 / $edge) / log($m0 / $magnitude)}]
            return [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
        }
        set previous $point
    }
    error "the curve does not fall 3 dB below its first point up to [format %.4g [lindex $curve end 0]] Hz"
}

# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

# The key and value of the greatest (or least) value of a dict.  Of equal
# values the first is kept.
proc orcalu::post::greatest {values} {
    return [pick $values >]
}

proc orcalu::post::least {values} {
    return [pick $values <]
}

proc orcalu::post::pick {values order} {
    if {![dict size $values]} {
        error "there is nothing to pick from"
    }
    set best ""
    dict for {key value} $values {
        numbers $key $value
        if {$best eq "" || [expr [list $value $order [lindex $best 1]]]} {
            set best [list $key $value]
        }
    }
    return $best
}

# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------

# The error in % of each response of a waking block against the settled
# response of the same pulse.  A settled response that is not positive
# means a swapped sense or a dead block, and gives no figure.
proc orcalu::post::errors {responses settled} {
    numbers responses $responses
    numbers "settled responses" $settled
    if {[llength $responses] != [llength $settled]} {
        error "[llength $responses] responses but [llength $settled] settled responses"
    }
    set errors {}
    foreach response $responses reference $settled {
        if {$reference <= 0} {
            error "a settled response of [format %.4g $reference] is not positive"
        }
        lappend errors [expr {100.0 * ($response - $reference) / $reference}]
    }
    return $errors
}

# The largest distance in % of a settled run's responses from their mean.
# A settled block answers every pulse alike, so this is the resolution of
# the reading.
proc orcalu::post::spread {responses} {
    numbers responses $responses 2
    set mean 0.0
    foreach response $responses {
        set mean [expr {$mean + $response / double([llength $responses])}]
    }
    if {$mean <= 0} {
        error "the settled responses average [format %.4g $mean], which is not positive"
    }
    set worst 0.0
    foreach response $responses {
        set worst [expr {max($worst, 100.0 * abs($response - $mean) / $mean)}]
    }
    return [dict create spread_pct $worst mean $mean]
}

# The time from the wake command to the first pulse of a regular train
# from which every later pulse is within limit_pct of the settled response.
# starts are the pulses' start times after the wake command, rising, and
# errors their errors in %.  A train whose last pulse is still off has not
# settled: the time given is then one spacing past its last pulse, and
# settled is 0.
proc orcalu::post::settle {starts errors limit_pct} {
    numbers starts $starts 2
    numbers errors $errors 2
    numbers limit $limit_pct
    if {[llength $starts] != [llength $errors]} {
        error "[llength $starts] pulse starts but [llength $errors] errors"
    }
    if {$limit_pct <= 0} {
        error "the limit must be positive, not $limit_pct"
    }
    set spacing {}
    for {set pulse 1} {$pulse < [llength $starts]} {incr pulse} {
        set step [expr {[lindex $starts $pulse] - [lindex $starts $pulse-1]}]
        if {$step <= 0} {
            error "pulse starts must rise, but [lindex $starts $pulse] follows [lindex $starts $pulse-1]"
        }
        if {$spacing ne "" && abs($step - $spacing) > 1e-6 * $spacing} {
            error "a regular train is evenly spaced, but its pulses are [format %g $spacing]\
                and [format %g $step] apart"
        }
        set spacing $step
    }
    set first [llength $starts]
    for {set pulse [expr {[llength $starts] - 1}]} {$pulse >= 0} {incr pulse -1} {
        if {abs([lindex $errors $pulse]) > $limit_pct} {
            break
        }
        set first $pulse
    }
    if {$first == [llength $starts]} {
        return [dict create time [expr {[lindex $starts end] + $spacing}] pulse $first settled 0]
    }
    return [dict create time [lindex $starts $first] pulse $first settled 1]
}

# The worst error of the responses from ready on, as a magnitude in %, and
# the start of its pulse.  pulses is a list of start and error pairs; a
# pulse that starts at ready counts.  Without a response from ready on
# there is nothing to judge, and that is an error.
proc orcalu::post::after_ready {pulses ready} {
    numbers ready $ready
    set worst ""
    foreach pulse $pulses {
        if {[llength $pulse] != 2} {
            error "a pulse is a start and an error, not '$pulse'"
        }
        lassign $pulse start error
        numbers "pulse start" $start
        numbers "pulse error" $error
        if {$start < $ready} {
            continue
        }
        if {$worst eq "" || abs($error) > [lindex $worst 1]} {
            set worst [list $start [expr {abs($error)}]]
        }
    }
    if {$worst eq ""} {
        error "no response starts at or after ready ([format %g $ready]), so the error from ready on is not known"
    }
    return [dict create error_pct [lindex $worst 1] at [lindex $worst 0]]
}
