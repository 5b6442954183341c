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

# -----------------------------------------------------------------------------
# Kit values
# -----------------------------------------------------------------------------

# The corners are read here rather than with orcalu::spec, so a fault of the
# limits reader cannot hide the results of the kit.
proc limits_corners {path} {
    set corners {}
    set table ""
    foreach line [split [orcalu::text $path "$path cannot be read"] \n] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
            if {$table eq "corner"} {
                lappend corners {}
            }
            continue
        }
        if {$table eq "corner" && [regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            lset corners end [dict replace [lindex $corners end] $key $value]
        }
    }
    return $corners
}

# The parameter files give the sheet resistance as {base+corner_factor*step},
# and every header sets corner_factor to 1.
proc kit_sheet {spelling} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous \
        parameters_res_$spelling.spice]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "sw_sky130_fd_pr__res_high_po_rs\\s*=\\s*\\{($number)\\+corner_factor\\*($number)\\}" \
            [orcalu::text $path "$path cannot be read"] -> base step]} {
        error "[file tail $path] has no readable sw_sky130_fd_pr__res_high_po_rs"
    }
    return [expr {$base + $step}]
}

proc res_spelling {corner} {
    set value [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    return [dict get {typical nom nom nom high high low low} $value]
}
