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
