# =============================================================================
# layout.test   orcalu layout with a good, missing or wrong kit
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build tests layout]
set kit  [orcalu::kit::root]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

source [file join $root tests project.tcl]

# Runs orcalu layout with PDK_ROOT set to kit, or unset for "-unset", and
# returns the exit code and everything printed.
proc run_layout {folder kit} {
    set saved $::env(PDK_ROOT)
    if {$kit eq "-unset"} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $kit
    }
    try {
        return [run $folder [info nameofexecutable] [file join $folder bin orcalu] layout preamp]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# Every file of build/preamp with its time and bytes.
proc snapshot {folder} {
    set state [dict create]
    foreach path [lsort [glob -directory [file join $folder build preamp] -types f *]] {
        dict set state [file tail $path] [list [file mtime $path] [slurp $path]]
    }
    return $state
}

# Names of the files that were added, removed or altered since before.
proc changed {before folder} {
    set after [snapshot $folder]
    set names {}
    foreach name [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $name] || ![dict exists $after $name]
                || [dict get $before $name] ne [dict get $after $name]} {
            lappend names $name
        }
    }
    return $names
}

# The GDS records with the dates of the library and of each structure
# blanked, as Magic stamps them with the time of the run.
proc gds_body {path} {
    set data [slurp $path]
    set body ""
    set at 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            break
        }
        set record [string range $data $at [expr {$at + $length - 1}]]
        if {$type in {1 5}} {
            set record [string range $record 0 3]
        }
        append body $record
        incr at $length
    }
    return $body
}

# A kit folder with the given Magic startup file and technology file text,
# or without either file for "-none".
proc fake_kit {folder rc tech} {
    set magic [file join $folder sky130A libs.tech magic]
    file delete -force $folder
    file mkdir $magic
    foreach {name text} [list sky130A.magicrc $rc sky130A.tech $tech] {
        if {$text ne "-none"} {
            set channel [open [file join $magic $name] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

proc line_count {text} {
    return [llength [split $text \n]]
}

# -----------------------------------------------------------------------------
# Kit helper
# -----------------------------------------------------------------------------

test layout-1.1 {magic_rc gives the startup file of the kit} -body {
    orcalu::kit::magic_rc
} -result [file join $kit sky130A libs.tech magic sky130A.magicrc]

test layout-1.2 {magic_rc names a missing startup file} -body {
    set ::env(PDK_ROOT) [fake_kit [file join $runs kit_empty] -none -none]
    orcalu::kit::magic_rc
} -cleanup {
    set ::env(PDK_ROOT) $kit
} -returnCodes error -result "kit sky130A has no Magic startup file under PDK_ROOT\
    ([file join $runs kit_empty sky130A libs.tech magic sky130A.magicrc])"

test layout-1.3 {magic_rc names a missing technology file} -body {
    set ::env(PDK_ROOT) [fake_kit [file join $runs kit_rc_only] "" -none]
    orcalu::kit::magic_rc
} -cleanup {
    set ::env(PDK_ROOT) $kit
} -returnCodes error -result "kit sky130A has no Magic technology file under PDK_ROOT\
    ([file join $runs kit_rc_only sky130A libs.tech magic sky130A.tech])"

test layout-1.4 {magic_rc with an empty PDK_ROOT names the variable} -body {
    set ::env(PDK_ROOT) ""
    orcalu::kit::magic_rc
} -cleanup {
    set ::env(PDK_ROOT) $kit
} -returnCodes error -result "PDK_ROOT is empty"

# -----------------------------------------------------------------------------
# Good kit
# -----------------------------------------------------------------------------

set project [sized_project [file join $runs project]]
set build   [file join $project build preamp]
set scratch [file join $build layout.new]

test layout-2.1 {a layout prints one line} -body {
    run_layout $project $kit
} -result [list 0 "orcalu: build/preamp/preamp.gds written"]

test layout-2.2 {the scratch folder is gone after a layout} -body {
    file exists $scratch
} -result 0

test layout-2.3 {the cells, the GDS and the log are in build/preamp} -body {
    expr {[file exists [file join $build preamp.mag]] && [file exists [file join $build preamp.gds]]
        && [string match "*orcalu layout done*" [slurp [file join $build layout.log]]]}
} -result 1

set first_gds [gds_body [file join $build preamp.gds]]
set cells     [lsort [glob -directory $build -tails *.mag]]
set before    [snapshot $project]

# -----------------------------------------------------------------------------
# Missing kit
# -----------------------------------------------------------------------------

test layout-3.1 {PDK_ROOT on an empty folder fails in one line naming the startup file} -body {
    set empty [fake_kit [file join $runs kit_empty] -none -none]
    lassign [run_layout $project $empty] code output
    list $code [line_count $output] [string first "while executing" $output] $output
} -match glob -result [list 1 1 -1 "orcalu: *[file join $runs kit_empty sky130A libs.tech magic sky130A.magicrc]*"]

test layout-3.2 {PDK_ROOT on an empty folder leaves every output as it was} -body {
    list [changed $before $project] [file exists $scratch]
} -result {{} 0}

test layout-3.3 {an unset PDK_ROOT fails in one line naming the variable} -body {
    lassign [run_layout $project -unset] code output
    list $code [line_count $output] [string first "while executing" $output] $output \
        [changed $before $project] [file exists $scratch]
} -result {1 1 -1 {orcalu: PDK_ROOT is not set} {} 0}

test layout-3.4 {an empty PDK_ROOT fails in one line naming the variable} -body {
    lassign [run_layout $project ""] code output
    list $code [line_count $output] [string first "while executing" $output] $output \
        [changed $before $project] [file exists $scratch]
} -result {1 1 -1 {orcalu: PDK_ROOT is empty} {} 0}

test layout-3.5 {a kit without the technology file fails naming it} -body {
    set partial [fake_kit [file join $runs kit_rc_only] "" -none]
    lassign [run_layout $project $partial] code output
    list $code [line_count $output] [string first "while executing" $output] $output \
        [changed $before $project] [file exists $scratch]
} -match glob -result [list 1 1 -1 \
    "orcalu: *[file join $runs kit_rc_only sky130A libs.tech magic sky130A.tech]*" {} 0]

# -----------------------------------------------------------------------------
# Wrong kit
# -----------------------------------------------------------------------------

set log_shown build/preamp/layout.new/layout.log

# The startup file loads nothing, so Magic stays on its minimum technology
# and the generator refuses to draw.
test layout-4.1 {a kit that loads no technology fails with the first error line and the log} -body {
    set blank [fake_kit [file join $runs kit_blank] "" ""]
    lassign [run_layout $project $blank] code output
    list $code [line_count $output] [string first "while executing" $output] $output
} -result [list 1 1 -1 "orcalu: layout of preamp failed: orcalu layout error: Magic loaded\
    the technology minimum, not sky130A (log in $log_shown)"]

test layout-4.2 {the log named holds the error line} -body {
    string match "*orcalu layout error: Magic loaded the technology minimum*" \
        [slurp [file join $project $log_shown]]
} -result 1

test layout-4.3 {a kit that loads no technology leaves every output as it was} -body {
    changed $before $project
} -result {}

# The startup file asks for the made-up technology nokit and quits, as the
# kit's own file does when its technology does not load, so the generator
# never runs.
test layout-4.4 {a startup file that quits early fails with Magic's error line} -body {
    set quitting [fake_kit [file join $runs kit_nokit] \
        "tech load nokit\nif {\[tech name\] ne \"nokit\"} {quit -noprompt}\n" ""]
    lassign [run_layout $project $quitting] code output
    list $code [line_count $output] [string first "while executing" $output] $output \
        [changed $before $project]
} -result [list 1 1 -1 "orcalu: layout of preamp failed: Could not find file 'nokit.tech'\
    in any of these directories: (log in $log_shown)" {}]

# The GDS is set back in time, as after an edit of the generator.
test layout-4.5 {after a failed layout make still sees the GDS as out of date} -body {
    set gds [file join $build preamp.gds]
    set stamp [expr {[file mtime [file join $project blocks preamp layout.tcl]] - 10}]
    file mtime $gds $stamp
    set blank [fake_kit [file join $runs kit_blank] "" ""]
    set failed [lindex [run_layout $project $blank] 0]
    set status [catch {exec make -q -C $project layout} message options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    list $failed [expr {[file mtime $gds] == $stamp}] $code
} -result {1 1 1}

# -----------------------------------------------------------------------------
# Recovery
# -----------------------------------------------------------------------------

test layout-5.1 {a layout with the good kit after a failed one succeeds} -body {
    run_layout $project $kit
} -result [list 0 "orcalu: build/preamp/preamp.gds written"]

test layout-5.2 {the layout after a failed one gives the same GDS and cells} -body {
    list [expr {[gds_body [file join $build preamp.gds]] eq $first_gds}] \
        [expr {[lsort [glob -directory $build -tails *.mag]] eq $cells}] [file exists $scratch]
} -result {1 1 0}

cleanupTests
