# =============================================================================
# pool.tcl   parallel ngspice runs, one core a worker
# =============================================================================

namespace eval orcalu::pool {
    variable workers
    variable spiceinit {
        set ngbehavior=hsa
        set ng_nomodcheck
        set num_threads=1
    }
    variable batches 0
}

proc orcalu::pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

if {[info exists ::env(ORCALU_WORKERS)] && $::env(ORCALU_WORKERS) ne ""} {
    set orcalu::pool::workers $::env(ORCALU_WORKERS)
} else {
    set orcalu::pool::workers [orcalu::pool::cores]
}

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

proc orcalu::pool::prepare {folder deck} {
    variable spiceinit
    file mkdir $folder
    foreach types {f {f hidden}} {
        foreach old [glob -nocomplain -directory $folder -types $types *] {
            file delete -- $old
        }
    }
    set lines {}
    foreach line [split [string trim $spiceinit] \n] {
        lappend lines [string trim $line]
    }
    put [file join $folder .spiceinit] [join $lines \n]\n
    put [file join $folder deck.sp] $deck
}

proc orcalu::pool::put {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# -----------------------------------------------------------------------------
# Workers
# -----------------------------------------------------------------------------

# The child is started from inside its run folder, because ngspice reads
# .spiceinit from the folder it starts in.  Its stdin is closed at once.
# A job's follow-up command runs in the same child once ngspice has exited
# cleanly, so its work is spread over the workers too.
proc orcalu::pool::start {batch folder} {
    upvar #0 [namespace current]::batch$batch state
    set command [list ngspice -b deck.sp]
    if {[llength $state(then,$folder)]} {
        set command [list sh -c {ngspice -b deck.sp && exec "$@"} sh {*}$state(then,$folder)]
    }
    set home [pwd]
    try {
        cd $folder
        set channel [open |[concat $command [list 2>@1]] r+]
    } on error message {
        finish $batch $folder "" "cannot start ngspice: $message"
        return
    } finally {
        cd $home
    }
    chan close $channel write
    chan configure $channel -blocking 0
    chan event $channel readable [list [namespace current]::collect $batch $folder $channel]
    incr state(running)
}

proc orcalu::pool::collect {batch folder channel} {
    upvar #0 [namespace current]::batch$batch state
    if {[catch {append state(output,$folder) [read $channel]}] || [eof $channel]} {
        # a blocking close waits for the child, so it is reaped here
        chan event $channel readable {}
        chan configure $channel -blocking 1
        set status ""
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS { set status "exit status [lindex $code 2]" }
                CHILDKILLED { set status "killed by [lindex $code 2]" }
                default     { set status $message }
            }
        }
        incr state(running) -1
        finish $batch $folder $state(output,$folder) $status
    }
}

proc orcalu::pool::finish {batch folder output status} {
    upvar #0 [namespace current]::batch$batch state
    catch {put [file join $folder run.log] $output}
    set state(output,$folder) $output
    set state(status,$folder) $status
    incr state(done)
}

# -----------------------------------------------------------------------------
# Pool
# -----------------------------------------------------------------------------

proc orcalu::pool::limit {} {
    variable workers
    if {![string is integer -strict $workers] || $workers < 1} {
        error "worker count '$workers' is not a positive integer (ORCALU_WORKERS)"
    }
    return $workers
}

# ngspice goes on after many errors and still exits 0, so its output is
# searched for them.  A failed measure prints "meas ... failed!" on its own,
# and a refused command "NAME: too many args".
proc orcalu::pool::failure {output status} {
    foreach line [split $output \n] {
        if {[regexp {Error|Fatal|error:|Simulation interrupted|: too (many|few) args} $line]
                || [regexp -nocase {^\s*\.?meas\s.*\sfailed!\s*$} $line]} {
            return [string trim $line]
        }
    }
    if {$status ne ""} {
        return $status
    }
    if {[string trim $output] eq ""} {
        return "no output"
    }
    return ""
}

# A job is a run folder, a deck, the names of the figures it must print
# and an optional follow-up command.  The result holds each folder's
# figures.
proc orcalu::pool::run {jobs} {
    variable batches
    set limit [limit]

    set folders {}
    set thens [dict create]
    foreach job $jobs {
        lassign $job folder deck names then
        if {[llength $job] ni {3 4} || $folder eq "" || ![llength $names]} {
            error "a job is a run folder, a deck, the figures it prints and an optional\
                follow-up command, got '[string range $job 0 60]'"
        }
        if {[file normalize $folder] in [lmap name $folders {file normalize $name}]} {
            error "run folder $folder is given to two jobs"
        }
        lappend folders $folder
        set expected($folder) $names
        dict set thens $folder $then
    }
    foreach job $jobs {
        prepare {*}[lrange $job 0 1]
    }

    set batch [incr batches]
    upvar #0 [namespace current]::batch$batch state
    array set state {running 0 done 0}
    dict for {folder then} $thens {
        set state(then,$folder) $then
    }
    try {
        set queue $folders
        while {$state(done) < [llength $folders]} {
            while {$state(running) < $limit && [llength $queue]} {
                set queue [lassign $queue folder]
                start $batch $folder
            }
            if {$state(done) < [llength $folders]} {
                vwait [namespace current]::batch${batch}(done)
            }
        }

        set results [dict create]
        set failures {}
        foreach folder $folders {
            set output $state(output,$folder)
            set reason [failure $output $state(status,$folder)]
            if {$reason eq "" && [catch {orcalu::sim::figures $output $expected($folder)} figures]} {
                set reason $figures
            }
            if {$reason ne ""} {
                lappend failures "  $folder: $reason"
                continue
            }
            dict set results $folder $figures
        }
    } finally {
        unset state
    }
    if {[llength $failures]} {
        set count "[llength $failures] of [llength $folders] runs"
        error "ngspice failed in $count:\n[join $failures \n]"
    }
    return $results
}
