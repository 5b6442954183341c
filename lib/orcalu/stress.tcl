# =============================================================================
# stress.tcl   worst terminal voltages of every transistor of a cell
# =============================================================================

# The kit gives its 1.8 V devices a range of 0 to 1.95 V for VDS and VGS
# and of +0.3 to -1.95 V for VBS (SkyWater PDK documentation, device
# details, 1.8 V NMOS FET and 1.8 V PMOS FET).  A stress deck saves every
# terminal net of every nfet and pfet of the cell, and after each transient
# ngspice reduces each device to its largest voltages over the run:
#
#   ds gs gd gb  drain to source, gate to source, gate to drain and gate to
#                body, as magnitudes
#   reverse      the larger reverse bias of the source and drain junctions
#   forward      the larger forward bias of the source and drain junctions
#
# The deck is a bench deck with three kinds of marker lines, which
# `expand` replaces at run time:
#
#   *stress: cells NAME   .include of the kit's cell library NAME
#   *stress: save         the save lines of every terminal net
#   *stress: measure TAG  the reduction of the run before it, under TAG

namespace eval orcalu::stress {
    variable quantities {ds gs gd gb reverse forward}

    # the quantities that the kit's 1.95 V range bounds
    variable rated {ds gs gd gb reverse}

    # ngspice refuses a save command of too many names ("save: too many
    # args.") and then keeps every vector, so the nets are saved in lines
    # of at most this many
    variable save_names 200
}

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

# The pins of cell and its nfets and pfets as dicts of name, kind, d, g, s,
# b, w and l, all in lower case.  Other elements are not transistors and are
# passed over; a transistor line that cannot be read is an error.
proc orcalu::stress::devices {netlist cell} {
    set text [orcalu::text $netlist "netlist $netlist is missing or unreadable"]
    foreach kind {nfet pfet} {
        dict set models [orcalu::kit::device $kind] $kind
    }
    lassign [orcalu::subckt $netlist $text $cell] start pins body
    if {![llength $pins]} {
        error "$netlist:$start: subckt [string tolower $cell] has no pins"
    }
    set devices {}
    foreach card $body {
        lassign $card number line words
        set models_here [lmap word $words {expr {[dict exists $models $word] ? $word : [continue]}}]
        if {![llength $models_here]} {
            continue
        }
        set head [lrange $words 0 5]
        set model [lindex $head 5]
        if {![string match x* [lindex $words 0]] || ![dict exists $models $model]} {
            error "$netlist:$number: cannot read the transistor '$line'"
        }
        set device [dict create name [lindex $head 0] kind [dict get $models $model]]
        foreach terminal {d g s b} node [lrange $head 1 4] {
            if {[string match *=* $node]} {
                error "$netlist:$number: cannot read the transistor '$line'"
            }
            dict set device $terminal $node
        }
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                error "$netlist:$number: cannot read the transistor '$line'"
            }
            if {$key in {w l nf}} {
                if {![orcalu::sim::finite $value] || $value <= 0} {
                    error "$netlist:$number: $key=$value is not a size"
                }
                dict set device $key [expr {double($value)}]
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                error "$netlist:$number: the transistor '$line' has no $key"
            }
        }
        if {[dict exists $device nf]} {
            dict set device w [expr {[dict get $device w] / [dict get $device nf]}]
            dict unset device nf
        }
        lappend devices $device
    }
    if {![llength $devices]} {
        error "$netlist: subckt [string tolower $cell] holds no nfet or pfet"
    }
    return [list $pins $devices]
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# The vector of a net of the cell instance, given the nets that its pins
# connect to outside.  Ground reads as 0.
proc orcalu::stress::node {instance outside net} {
    if {[dict exists $outside $net]} {
        set net [dict get $outside $net]
        return [expr {$net in {0 gnd} ? "0" : "v($net)"}]
    }
    return "v($instance.$net)"
}

# The nets that the pins of the cell instance connect to, from its line in
# the deck.
proc orcalu::stress::outside {deck instance pins cell} {
    foreach line [split [string tolower $deck] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $instance} {
            set nets [lrange $words 1 end-1]
            if {[lindex $words end] ne $cell || [llength $nets] != [llength $pins]} {
                error "the deck's $instance is not one instance of $cell with [llength $pins] pins"
            }
            set outside [dict create]
            foreach pin $pins net $nets {
                dict set outside $pin $net
            }
            return $outside
        }
    }
    error "the deck has no instance $instance of $cell"
}

# The lines that reduce the run before them to each device's quantities,
# each printed as s_TAG_INDEX_QUANTITY.
proc orcalu::stress::measures {devices instance outside tag} {
    set lines {}
    set index 0
    foreach device $devices {
        foreach terminal {d g s b} {
            set $terminal [node $instance $outside [dict get $device $terminal]]
        }
        set name s_${tag}_$index
        lappend lines \
            "let ${name}_ds = vecmax(abs($d - $s))" \
            "let ${name}_gs = vecmax(abs($g - $s))" \
            "let ${name}_gd = vecmax(abs($g - $d))" \
            "let ${name}_gb = vecmax(abs($g - $b))"
        if {[dict get $device kind] eq "nfet"} {
            lappend lines \
                "let ${name}_reverse = max(vecmax($s - $b), vecmax($d - $b))" \
                "let ${name}_forward = max(vecmax($b - $s), vecmax($b - $d))"
        } else {
            lappend lines \
                "let ${name}_reverse = max(vecmax($b - $s), vecmax($b - $d))" \
                "let ${name}_forward = max(vecmax($s - $b), vecmax($d - $b))"
        }
        foreach quantity $orcalu::stress::quantities {
            lappend lines "print ${name}_$quantity"
        }
        incr index
    }
    return $lines
}

# The deck with its markers replaced, and the tags of its runs in order.
proc orcalu::stress::expand {deck devices pins instance cell} {
    set outside [outside $deck $instance $pins $cell]
    set nets {}
    foreach device $devices {
        foreach terminal {d g s b} {
            set net [node $instance $outside [dict get $device $terminal]]
            if {$net ne "0"} {
                dict set nets $net 1
            }
        }
    }
    set lines {}
    set tags {}
    set saved 0
    foreach line [split $deck \n] {
        if {![string match {\*stress:*} $line]} {
            lappend lines $line
            continue
        }
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        switch -- [lindex $words 0] {
            cells {
                if {[llength $words] != 2} {
                    error "cannot read the marker '$line'"
                }
                set library [lindex $words 1]
                set path [file join [orcalu::kit::root] sky130A libs.ref $library spice $library.spice]
                if {![file readable $path]} {
                    error "the kit's cell library $library is not at $path"
                }
                lappend lines ".include \"$path\""
            }
            save {
                if {[llength $words] != 1} {
                    error "cannot read the marker '$line'"
                }
                set names [dict keys $nets]
                for {set first 0} {$first < [llength $names]} {incr first $orcalu::stress::save_names} {
                    lappend lines "save [join [lrange $names $first [expr {$first + $orcalu::stress::save_names - 1}]]]"
                }
                set saved 1
            }
            measure {
                set tag [lindex $words 1]
                if {[llength $words] != 2 || ![regexp {^[a-z][a-z0-9_]*$} $tag]} {
                    error "cannot read the marker '$line'"
                }
                if {!$saved} {
                    error "the marker '$line' comes before the save marker"
                }
                if {$tag in $tags} {
                    error "the run $tag is measured twice"
                }
                lappend tags $tag
                lappend lines {*}[measures $devices $instance $outside $tag]
            }
            default {
                error "cannot read the marker '$line'"
            }
        }
    }
    if {![llength $tags]} {
        error "the stress deck measures no run"
    }
    return [list [join $lines \n] $tags]
}

# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

# Each device's quantities in each run, from the simulator's output, as a
# list of {tag index quantity value}.  Every printed value must be there.
proc orcalu::stress::read {text devices tags} {
    variable quantities
    set names {}
    foreach tag $tags {
        for {set index 0} {$index < [llength $devices]} {incr index} {
            foreach quantity $quantities {
                lappend names s_${tag}_${index}_$quantity
            }
        }
    }
    set figures [orcalu::sim::figures $text $names]
    set values {}
    foreach tag $tags {
        for {set index 0} {$index < [llength $devices]} {incr index} {
            foreach quantity $quantities {
                lappend values [list $tag $index $quantity [dict get $figures s_${tag}_${index}_$quantity]]
            }
        }
    }
    return $values
}

# The greatest value among the quantities named, as {tag index quantity
# value}; the first of equal values stands.
proc orcalu::stress::worst {values names} {
    set found {}
    foreach value $values {
        if {[lindex $value 2] ni $names} {
            continue
        }
        if {![llength $found] || [lindex $value 3] > [lindex $found 3]} {
            set found $value
        }
    }
    if {![llength $found]} {
        error "no value of [join $names {, }] was read"
    }
    return $found
}

# A device's name in the schematic, found by its kind, finger size and the
# nets of its terminals with everything from "__" on cut off, as the
# extraction names a net's pieces.  Drain and source may be swapped.  A
# device that matches none is given by its own name; one that matches
# several by the first and their count.
proc orcalu::stress::label {device schematic} {
    set base [lmap terminal {d g s b} {regsub {__.*$} [dict get $device $terminal] {}}]
    lassign $base d g s b
    set found {}
    foreach other $schematic {
        if {[dict get $other kind] ne [dict get $device kind]
                || abs([dict get $other w] - [dict get $device w]) > 1e-3
                || abs([dict get $other l] - [dict get $device l]) > 1e-3
                || [dict get $other g] ne $g || [dict get $other b] ne $b} {
            continue
        }
        set ends [lsort [list [dict get $other d] [dict get $other s]]]
        if {$ends eq [lsort [list $d $s]]} {
            lappend found [dict get $other name]
        }
    }
    switch -- [llength $found] {
        0 { return [dict get $device name] }
        1 { return [lindex $found 0] }
        default { return "[lindex $found 0] (one of [llength $found] alike)" }
    }
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

# Runs the stress deck on the cell of netlist in folder, with the models of
# header, and returns the worst rated voltage and the worst forward bias,
# each as {tag device quantity value}, with the device named as in the
# schematic, and every device's worst over the runs for the report.
proc orcalu::stress::run {deck netlist header cell instance schematic folder} {
    variable rated
    if {![file readable $header]} {
        error "$header is missing"
    }
    lassign [devices $netlist $cell] pins devices
    lassign [devices $schematic $cell] - drawn
    set template [orcalu::text $deck "stress deck $deck is missing"]
    set title [lindex [split $template \n] 0]
    set body [join [lrange [split $template \n] 1 end] \n]
    lassign [expand $body $devices $pins $instance $cell] body tags
    set text "$title\n.include \"[file normalize $header]\"\n.include \"[file normalize $netlist]\"\n$body\n"
    file mkdir $folder
    orcalu::pool::put [file join $folder stress.sp] $text
    orcalu::pool::put [file join $folder .spiceinit] \
        [join [lmap line [split [string trim $orcalu::pool::spiceinit] \n] {string trim $line}] \n]\n

    # The pool runs ngspice with stderr on the same pipe as stdout, where
    # ngspice's unbuffered notes split the printed lines of a long run, so
    # the stress deck runs on its own with stderr kept apart.
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b stress.sp > stress.log 2> stress.err} message]
    cd $here
    set log [orcalu::text [file join $folder stress.log] "ngspice left no log in $folder"]
    set notes [orcalu::text [file join $folder stress.err] "ngspice left no stderr file in $folder"]
    if {$failed} {
        error "ngspice failed on the stress deck in $folder: [lindex [split $message \n] 0]"
    }
    foreach text [list $log $notes] {
        set reason [expr {[string trim $text] eq "" ? "" : [orcalu::pool::failure $text ""]}]
        if {$reason eq "" && [regexp -line {^.*(?:[Ee]rror|not found|cannot).*$} $text line]} {
            set reason [string trim $line]
        }
        if {$reason ne ""} {
            error "ngspice reported on the stress deck in $folder: $reason"
        }
    }
    set values [read $log $devices $tags]

    set result [dict create]
    foreach {key names} [list voltage $rated forward forward] {
        lassign [worst $values $names] tag index quantity value
        dict set result $key [list $tag [label [lindex $devices $index] $drawn] $quantity $value]
    }
    foreach tag $tags {
        set values_here [lsearch -all -inline -exact -index 0 $values $tag]
        dict set result runs $tag voltage [lindex [worst $values_here $rated] 3]
        dict set result runs $tag forward [lindex [worst $values_here forward] 3]
    }

    # each device's worst over the runs, greatest first
    set rows {}
    for {set index 0} {$index < [llength $devices]} {incr index} {
        set mine [lsearch -all -inline -exact -index 1 $values $index]
        lassign [worst $mine $rated] tag - quantity value
        set forward [lindex [worst $mine forward] 3]
        lappend rows [list [label [lindex $devices $index] $drawn] [dict get [lindex $devices $index] name] \
            $tag $quantity $value $forward]
    }
    dict set result devices [lsort -real -decreasing -index 4 $rows]
    return $result
}
