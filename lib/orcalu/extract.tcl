# =============================================================================
# extract.tcl   flat Magic extraction of a GDS cell
# =============================================================================

namespace eval orcalu::extract {}

# Extracts cell from gds, flattened, in folder and returns the SPICE text.
proc orcalu::extract::spice {gds cell folder} {
    if {![file readable $gds]} {
        error "extract: GDS $gds is missing or unreadable"
    }
    set rc [orcalu::kit::magic_rc]
    set gds [file normalize $gds]
    file mkdir $folder
    set script [file join $folder extract.tcl]
    set output [file join $folder ${cell}_flat.spice]
    file delete -force $output
    set channel [open $script w]
    puts $channel [join [list \
        "drc off" \
        "gds read $gds" \
        "load $cell" \
        "flatten ${cell}_flat" \
        "load ${cell}_flat" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o ${cell}_flat.spice" \
        "quit -noprompt"] \n]
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc extract.tcl < /dev/null} log]
    cd $here
    return [orcalu::text $output \
        "extract: Magic wrote no netlist for $cell from $gds: [string range $log end-400 end]"]
}

# The nets of a flat netlist: every node named on a device line.
proc orcalu::extract::nets {text} {
    set nets [dict create]
    set devices 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S+\s+(.*)$} $line -> rest]} {
            continue
        }
        set nodes {}
        foreach token [split [string trim $rest]] {
            if {$token eq ""} {
                continue
            }
            if {[string match -nocase sky130_* $token]} {
                break
            }
            lappend nodes $token
        }
        if {[llength $nodes] < 2} {
            error "extract: cannot read device line '$line'"
        }
        foreach node $nodes {
            dict set nets $node 1
        }
        incr devices
    }
    if {$devices == 0} {
        error "extract: the netlist holds no device"
    }
    return [lsort [dict keys $nets]]
}
