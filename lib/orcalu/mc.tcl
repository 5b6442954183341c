# =============================================================================
# mc.tcl   figures of a fixed-seed Monte Carlo run of `make mc`
# =============================================================================

namespace eval orcalu::mc {}

# The run logs of one bench at one corner under a `signoff sim --out`
# folder, by sample number.  signoff writes each sample's run in
# spec/BENCH/CORNER_sample_N.  The samples must be 1 to count, each once.
proc orcalu::mc::logs {folder bench corner count} {
    set runs [file join $folder spec $bench]
    if {![file isdirectory $runs]} {
        error "$runs is missing; the $bench bench was not run"
    }
    set logs [dict create]
    foreach path [glob -nocomplain -directory $runs -types d ${corner}_sample_*] {
        if {![regexp "^[string map {. \\.} $corner]_sample_(\[1-9\]\[0-9\]*)\$" [file tail $path] -> sample]} {
            error "[file tail $path] in $runs names no sample"
        }
        dict set logs $sample [file join $path run.log]
    }
    if {[dict size $logs] != $count} {
        error "$runs holds [dict size $logs] samples of $bench at $corner, not $count"
    }
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $logs $sample]} {
            error "$runs has no sample $sample of $bench at $corner"
        }
    }
    return [lsort -integer -stride 2 $logs]
}

# The figures named, from every sample's run log: sample to figures.
proc orcalu::mc::figures {folder bench corner count names} {
    set found [dict create]
    dict for {sample path} [logs $folder $bench $corner $count] {
        set text [orcalu::text $path "$path is missing"]
        if {[catch {orcalu::sim::figures $text $names} figures]} {
            error "$bench at $corner, sample $sample: $figures"
        }
        dict set found $sample $figures
    }
    return $found
}

# Mean, sigma (of a sample, over n - 1) and the least and greatest values
# with their keys, of a dict of values.  Of equal values the first keeps
# the place.
proc orcalu::mc::stats {values} {
    if {[dict size $values] < 2} {
        error "[dict size $values] samples give no sigma; at least 2 are needed"
    }
    set count [dict size $values]
    set mean 0.0
    dict for {key value} $values {
        orcalu::post::numbers "sample $key" $value
        set mean [expr {$mean + $value / double($count)}]
    }
    set squares 0.0
    dict for {key value} $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    lassign [orcalu::post::least $values] least_at least
    lassign [orcalu::post::greatest $values] greatest_at greatest
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        least $least least_at $least_at greatest $greatest greatest_at $greatest_at]
}

# One figure of every sample, as a dict of sample to value.
proc orcalu::mc::column {figures name} {
    set values [dict create]
    dict for {sample found} $figures {
        dict set values $sample [dict get $found $name]
    }
    return $values
}

# The summary of `make mc`: the code-16 gain's sigma/mean and the least rest
# current of the mirror input at each corner the match bench ran, and the
# supply's mean and sigma at ff_cold.
proc orcalu::mc::summary {folder count corners} {
    set lines [list "Monte Carlo of $count fixed-seed samples ($folder)" ""]
    lappend lines [format "%-10s %12s %12s %16s %12s" corner gain16_mean sigma/mean least_rest_ua sample]
    foreach corner $corners {
        set figures [figures [file join $folder match] match $corner $count {gain_code16 mirror_rest_ua}]
        set gain [stats [column $figures gain_code16]]
        if {[dict get $gain mean] <= 0} {
            error "the code-16 gain at $corner averages [dict get $gain mean], which is not positive"
        }
        set rest [stats [column $figures mirror_rest_ua]]
        lappend lines [format "%-10s %12.5f %12.5f %16.4f %12s" $corner [dict get $gain mean] \
            [expr {[dict get $gain sigma] / [dict get $gain mean]}] [dict get $rest least] \
            [dict get $rest least_at]]
    }
    set figures [figures [file join $folder supply] supply ff_cold $count idd_active_ua]
    set supply [stats [column $figures idd_active_ua]]
    lappend lines "" [format "supply at ff_cold, code 63: mean %.3f uA, sigma %.3f uA, greatest %.3f uA (sample %s)" \
        [dict get $supply mean] [dict get $supply sigma] [dict get $supply greatest] \
        [dict get $supply greatest_at]]
    return [join $lines \n]
}
