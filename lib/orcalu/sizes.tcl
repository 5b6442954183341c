# =============================================================================
# sizes.tcl   reader and writer of a block's sizes file
# =============================================================================

namespace eval orcalu::sizes {
    variable keys {
        nfet {l nf w}
        pfet {l nf w}
        res  {l w}
        cap  {l w}
    }
}

# A sizes file is Tcl that sets the dict 'sizes' (device name to its kind
# and dimensions), the dict 'bias' (branch currents) and the dict 'spec'
# (the targets it was sized from).  It is read in a safe interpreter, so it
# can set variables but do nothing else.
proc orcalu::sizes::read {path} {
    variable keys
    if {![file readable $path]} {
        error "sizes file $path is missing or unreadable"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set interp [interp create -safe]
    try {
        if {[catch {$interp eval $text} message]} {
            error "sizes file $path is garbled: $message"
        }
        if {![$interp eval {info exists sizes}]} {
            error "sizes file $path sets no 'sizes'"
        }
        set sizes [$interp eval {set sizes}]
        foreach name {bias spec} {
            set $name {}
            if {[$interp eval [list info exists $name]]} {
                set $name [$interp eval [list set $name]]
            }
        }
    } finally {
        interp delete $interp
    }

    if {[catch {dict size $sizes}]} {
        error "sizes file $path: 'sizes' is not a dict"
    }
    dict for {name device} $sizes {
        if {[catch {dict get $device kind} kind]} {
            error "sizes file $path: device $name has no kind"
        }
        if {![dict exists $keys $kind]} {
            error "sizes file $path: device $name has unknown kind '$kind'"
        }
        foreach key [dict get $keys $kind] {
            if {![dict exists $device $key]} {
                error "sizes file $path: device $name lacks '$key'"
            }
            set value [dict get $device $key]
            if {![string is double -strict $value] || !($value > 0 && $value < 1e6)} {
                error "sizes file $path: device $name has $key '$value'"
            }
        }
        if {[dict exists $device nf] && ![string is integer -strict [dict get $device nf]]} {
            error "sizes file $path: device $name has nf '[dict get $device nf]'"
        }
        if {[dict exists $device count] && (![string is integer -strict [dict get $device count]] || [dict get $device count] < 1)} {
            error "sizes file $path: device $name has count '[dict get $device count]'"
        }
    }
    if {[catch {dict size $spec}]} {
        error "sizes file $path: 'spec' is not a dict"
    }
    return [dict create sizes $sizes bias $bias spec $spec]
}

proc orcalu::sizes::device {sizes name} {
    if {![dict exists $sizes $name]} {
        error "no size for device '$name'"
    }
    return [dict get $sizes $name]
}

# Every value rounded to the kit's 5 nm grid, in um.
proc orcalu::sizes::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc orcalu::sizes::write {path header sizes bias {spec {}}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $header
    puts $channel "set sizes {"
    dict for {name device} $sizes {
        puts $channel [format "    %-8s {%s}" $name $device]
    }
    puts $channel "}\n"
    puts $channel "set bias {"
    dict for {name value} $bias {
        puts $channel [format "    %-8s %s" $name $value]
    }
    puts $channel "}"
    if {[dict size $spec]} {
        puts $channel "\nset spec {"
        dict for {name value} $spec {
            puts $channel [format "    %-16s %s" $name $value]
        }
        puts $channel "}"
    }
    close $channel
}
