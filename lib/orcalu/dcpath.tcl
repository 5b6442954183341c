# =============================================================================
# dcpath.tcl   switch-level check for DC paths from vdd to vss
# =============================================================================

namespace eval orcalu::dcpath {
    variable nodes {nfet 4 pfet 4 res 3 cap 2}

    # state of a MOS device for each level of its gate
    variable conduction {
        nfet0 off    nfet1 on     nfetx maybe
        pfet0 on     pfet1 off    pfetx maybe
    }
}

# -----------------------------------------------------------------------------
# Netlist reader
# -----------------------------------------------------------------------------

# Returns the pins of cell, the line of its .subckt card and its devices as
# {name kind nodes}, all in lower case.
proc orcalu::dcpath::devices {netlist cell} {
    variable nodes
    if {![file isfile $netlist] || [catch {open $netlist} channel]} {
        error "netlist $netlist is missing or unreadable"
    }
    set text [read $channel]
    close $channel
    foreach kind {nfet pfet res cap} {
        dict set models [orcalu::kit::device $kind] $kind
    }

    lassign [orcalu::subckt $netlist $text $cell] start pins body
    set devices {}
    foreach card $body {
        lassign $card number line words

        # name, nodes and model ahead of the parameters
        set end [lsearch -glob $words *=*]
        if {$end < 0} {
            set end [llength $words]
        }
        set head [lrange $words 0 $end-1]
        set model [lindex $head end]
        set kind [expr {[dict exists $models $model] ? [dict get $models $model] : ""}]
        if {![regexp {^[a-z]} $line] || [llength $head] < 3
                || [lsearch -not -glob [lrange $words $end end] ?*=?*] >= 0
                || ($kind ne "" && [llength $head] != [dict get $nodes $kind] + 2)} {
            error "$netlist:$number: cannot parse '$line'"
        }
        if {$kind eq "" || ![string match x* $line]} {
            error "$netlist:$number: cannot judge '$line', $model is not a kit device"
        }
        lappend devices [list [lindex $head 0] $kind [lrange $head 1 end-1]]
    }
    return [list $pins $start $devices]
}

# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

# Grows reached (net to {device, previous net}) through the devices whose
# state is in allowed.  A held net is reached but never passed through,
# because its own source takes the current.
proc orcalu::dcpath::spread {links states held reached allowed} {
    set queue [dict keys $reached]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        foreach {name other} [dict get $links $net] {
            if {[dict get $states $name] in $allowed && ![dict exists $reached $other]} {
                dict set reached $other [list $name $net]
                if {![dict exists $held $other]} {
                    lappend queue $other
                }
            }
        }
    }
    return $reached
}

# A device with an undecided gate is maybe on and counts as conducting, so
# a floating or contested gate never passes.  Such devices carry a "?" in
# the paths returned.
proc orcalu::dcpath::check {netlist cell assignments} {
    variable conduction
    lassign [devices $netlist $cell] pins start devices

    # held nets
    set held {}
    dict for {pin value} $assignments {
        set pin [string tolower $pin]
        if {$pin ni $pins} {
            error "$netlist:$start: $pin is not a pin of subckt $cell"
        }
        if {$value ni {0 1}} {
            error "$netlist:$start: pin $pin is assigned '$value', not 0 or 1"
        }
        dict set held $pin $value
    }
    dict set held vdd 1
    dict set held vss 0
    set sources {0 {} 1 {}}
    set links {}
    dict for {net value} $held {
        dict set sources $value $net {}
        dict set links $net {}
    }

    # channels
    set resistors {}
    set switches {}
    foreach device $devices {
        lassign $device name kind terminals
        if {$kind eq "cap"} {
            continue
        } elseif {$kind eq "res"} {
            lassign $terminals one two
            dict set resistors $name on
        } else {
            lassign $terminals one gate two
            lappend switches $name $kind $gate
        }
        dict lappend links $one $name $two
        dict lappend links $two $name $one
    }

    # settle net values
    set values $held
    while 1 {
        set states $resistors
        foreach {name kind gate} $switches {
            set level x
            if {[dict exists $values $gate]} {
                set level [dict get $values $gate]
            }
            dict set states $name [dict get $conduction $kind$level]
        }
        set next $held
        foreach level {0 1} {
            set opposite [dict get $sources [expr {!$level}]]
            set sure [spread $links $states $held [dict get $sources $level] on]
            set rival [spread $links $states $held $opposite {on maybe}]
            dict for {net -} $sure {
                if {![dict exists $held $net] && ![dict exists $rival $net]} {
                    dict set next $net $level
                }
            }
        }

        # A decided net never returns to x, so an unchanged count is a fixed point.
        if {[dict size $next] == [dict size $values]} {
            break
        }
        set values $next
    }

    # paths into vss
    set reached [spread $links $states $held {vdd {}} on]
    set reached [spread $links $states $held $reached {on maybe}]
    set marks [dict map {name state} $states {expr {$state eq "maybe" ? "?" : ""}}]
    set paths {}
    foreach {name net} [dict get $links vss] {
        if {[dict get $states $name] eq "off" || ![dict exists $reached $net]
                || ($net ne "vdd" && [dict exists $held $net])} {
            continue
        }
        set path "$net -$name[dict get $marks $name]- vss"
        while {[dict get $reached $net] ne ""} {
            lassign [dict get $reached $net] name net
            set path "$net -$name[dict get $marks $name]- $path"
        }
        lappend paths $path
    }
    return [lsort -unique $paths]
}
