# =============================================================================
# project.tcl   project copies for command-line tests
# =============================================================================

set project_root [file dirname [file dirname [file normalize [info script]]]]

# A copy of what `make` and the orcalu command read, without build/.
proc copy_project {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach part {bin lib blocks signoff Makefile} {
        file copy [file join $::project_root $part] [file join $folder $part]
    }
    return $folder
}

# A copy with fresh sizes.
proc sized_project {folder} {
    copy_project $folder
    exec [info nameofexecutable] [file join $folder bin orcalu] size preamp
    return $folder
}

# A bench run by plain ngspice as the README gives it: the header of
# `orcalu header CORNER` with its .spiceinit lines, then the committed
# schematic after the deck's title line.  Exit status and output.
proc hand_run {folder corner bench} {
    file delete -force $folder
    file mkdir $folder
    lassign [run $::project_root [info nameofexecutable] bin/orcalu header $corner] status header
    if {$status} {
        error "orcalu header $corner failed: $header"
    }
    set init {}
    foreach line [split $header \n] {
        if {[regexp {^\*   (set .*)$} $line -> setting]} {
            lappend init $setting
        }
    }
    if {![llength $init]} {
        error "orcalu header $corner gives no .spiceinit lines"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $init \n]
    close $channel
    set channel [open [file join $folder $corner.spice] w]
    puts $channel $header
    close $channel
    set path [file join $::project_root views preamp benches $bench.spice]
    set lines [split [orcalu::text $path "$path is missing"] \n]
    set channel [open [file join $folder $bench.sp] w]
    puts $channel [join [list [lindex $lines 0] ".include $corner.spice" \
        ".include [file join $::project_root views preamp preamp.spice]" {*}[lrange $lines 1 end]] \n]
    close $channel
    return [run $folder ngspice -b $bench.sp]
}

# Exit status and output of a command run in folder, stdout and stderr
# together.  A command that cannot be started is an error.
proc run {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "cannot run '$args': $output"
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [lindex $code 2] $output]
}
