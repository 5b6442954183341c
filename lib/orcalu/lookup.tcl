# =============================================================================
# lookup.tcl   gm/id lookup in the device tables
# =============================================================================

namespace eval orcalu::lookup {
    variable default_folder [file join $orcalu::root build tables]
    variable limits         [file join $orcalu::root signoff preamp.limits.toml]
    variable prefix         sky130_fd_pr__
    variable columns        $orcalu::tables::columns
    variable required       {device corner finger_width l vsb vds vgs}
    variable axes           {l vsb vds vgs}
    variable tolerance      1e-9

    # base quantities and where their values come from
    variable quantities {
        ID     4   GM     5   GDS    6   GMBS   7   VTH    8
        VDSAT  9   CGG   10   CGS   11   CGD   12   CDD   13
        VGS    vgs W      width
    }

    # quantities interpolated linearly rather than in their logarithm, as
    # numerator and denominator
    variable linear {{VGS } {VTH } {VDSAT } {W } {GM ID}}

    # a field is a plain decimal number, so an integer with a leading zero,
    # which expr reads as octal, is refused
    variable number {[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # corner names of each limits file read, with its stamp, by path
    variable known_corners [dict create]

    # handle of each opened table by normalized path
    variable handles [dict create]
    variable opened 0

    # header facts by handle, curves by "handle i j k" (indices of l, vsb, vds)
    variable header
    variable curve
    array set header {}
    array set curve {}
}

# -----------------------------------------------------------------------------
# Opening a table
# -----------------------------------------------------------------------------

proc orcalu::lookup::short {device} {
    variable prefix
    set device [string tolower $device]
    if {[string match $prefix* $device]} {
        set device [string range $device [string length $prefix] end]
    }
    return $device
}

proc orcalu::lookup::table {device corner {folder ""}} {
    variable default_folder
    if {$folder eq ""} {
        set folder $default_folder
    }
    known $device $corner
    set path [file join $folder [short $device] $corner.tsv]
    if {![file exists $path]} {
        error "$path is missing, run make tables to build it"
    }
    return [open $path $device $corner]
}

# The devices are those of the grid and the corners those of the limits
# file, so that a misspelt name is not sent to `make tables`, which would
# never build it.
proc orcalu::lookup::known {device corner} {
    variable limits
    set devices [lmap name [dict get $orcalu::grid::settings devices] {short $name}]
    if {[short $device] ni $devices} {
        error "unknown device '$device' (devices: [join $devices {, }])"
    }
    set corners [corner_names $limits]
    if {$corner ni $corners} {
        error "unknown corner '$corner' (corners of [file tail $limits]: [join $corners {, }])"
    }
}

# Reading the limits file takes about 30 lookups' time, so its corner
# names are kept until the file changes.
proc orcalu::lookup::corner_names {path} {
    variable known_corners
    set key [file normalize $path]
    if {[file isfile $key]} {
        set stamp [list [file mtime $key] [file size $key]]
        if {[dict exists $known_corners $key] && [dict get $known_corners $key stamp] eq $stamp} {
            return [dict get $known_corners $key names]
        }
    }
    set names [lmap corner [orcalu::spec::corners $path] {dict get $corner name}]
    dict set known_corners $key [dict create stamp $stamp names $names]
    return $names
}

# A table is read once and then served from memory until its file changes.
proc orcalu::lookup::open {path {device ""} {corner ""}} {
    variable handles
    variable opened
    variable header
    variable curve
    set key [file normalize $path]
    if {![file isfile $key] || ![file readable $key]} {
        error "$path: table is missing or unreadable"
    }
    set stamp [list [file mtime $key] [file size $key]]

    # A table that fails to read leaves no handle behind.
    if {[dict exists $handles $key]} {
        set handle [dict get $handles $key]
        set fresh [expr {[dict get $header($handle) stamp] ne $stamp}]
    } else {
        set handle table[incr opened]
        set fresh 1
    }
    if {$fresh} {
        if {[catch {read_table $handle $path $stamp} message options]} {
            array unset curve "$handle *"
            unset -nocomplain header($handle)
            dict unset handles $key
            return -options $options $message
        }
        dict set handles $key $handle
    }

    set facts $header($handle)
    if {$device ne "" && [short $device] ne [short [dict get $facts device]]} {
        error "$path: the table is for [dict get $facts device], not $device"
    }
    if {$corner ne "" && $corner ne [dict get $facts corner]} {
        error "$path: the table is for corner [dict get $facts corner], not $corner"
    }
    return $handle
}

# The header of an opened table: its comment keys, path, finger width and
# the four axes as numbers.
proc orcalu::lookup::header {handle} {
    variable header
    if {![info exists header($handle)]} {
        error "no opened table has the handle '$handle'"
    }
    return $header($handle)
}

# -----------------------------------------------------------------------------
# Table reader
# -----------------------------------------------------------------------------

proc orcalu::lookup::read_table {handle path stamp} {
    variable columns
    variable required
    variable axes
    variable tolerance
    variable number
    variable header
    variable curve

    set text [orcalu::text $path "$path: table is missing or unreadable"]
    set lines [split $text \n]
    set count [llength $lines]

    # comment keys
    set facts [dict create]
    set where [dict create]
    set index 0
    while {$index < $count && [string index [lindex $lines $index] 0] eq "#"} {
        set line [lindex $lines $index]
        incr index
        if {![regexp {^#\s*(\S+)(?:\s+(.*?))?\s*$} $line -> key value]} {
            error "$path:$index: cannot read header line '$line'"
        }
        if {[dict exists $facts $key]} {
            error "$path:$index: header key $key is given twice"
        }
        dict set facts $key $value
        dict set where $key $index
    }
    foreach key $required {
        if {![dict exists $facts $key]} {
            error "$path: header key $key is missing"
        }
    }

    # axes and finger width
    foreach key [list {*}$axes finger_width] {
        set items [regexp -all -inline {\S+} [dict get $facts $key]]
        if {[llength $items] == 0} {
            error "$path:[dict get $where $key]: header key $key has no value"
        }
        set previous ""
        foreach value $items {
            if {![regexp "^$number\$" $value]} {
                error "$path:[dict get $where $key]: $key value '$value' is not a number"
            }
            if {$previous ne "" && $value <= $previous + $tolerance} {
                error "$path:[dict get $where $key]: $key values must rise, $value follows $previous"
            }
            set previous $value
        }
        set grid($key) $items
    }
    if {[llength $grid(finger_width)] != 1 || $grid(finger_width) <= 0} {
        error "$path:[dict get $where finger_width]: finger_width must be one positive number"
    }

    # column line
    if {$index >= $count} {
        error "$path: the column line is missing"
    }
    set names [split [lindex $lines $index] \t]
    incr index
    if {$names ne $columns} {
        error "$path:$index: unknown column set '[join $names { }]', expected '$columns'"
    }

    # Screen the rows for stray characters in one pass, because a regexp on
    # every row would triple the load time.  The per-curve sums below then
    # catch malformed numbers.
    set start $index
    set offset [tcl::mathop::+ $start {*}[lmap line [lrange $lines 0 $start-1] {string length $line}]]
    if {[regexp -indices -start [expr {$offset - 1}] {[^-+0-9.eE\t\n]|[\t\n][-+]?0[0-9]} $text at]} {
        set line [expr {[regexp -all \n [string range $text 0 [lindex $at 0]]] + 1}]
        error [bad_field $path $line [lindex $lines $line-1]]
    }
    unset text

    # rows, one curve along vgs for each l, vsb and vds
    set measured [lrange $columns 4 end]
    set size [llength $grid(vgs)]
    set expected [expr {[llength $grid(l)] * [llength $grid(vsb)] * [llength $grid(vds)] * $size}]
    array unset curve "$handle *"
    set i 0
    foreach l $grid(l) {
        set j 0
        foreach vsb $grid(vsb) {
            set k 0
            foreach vds $grid(vds) {
                set first [expr {$index + 1}]
                array unset values
                foreach name $measured {
                    set values($name) {}
                }
                foreach vgs $grid(vgs) {
                    set line [lindex $lines $index]
                    incr index
                    if {$line eq ""} {
                        short_table $path $lines $index $start $expected $grid(l) \
                            $grid(vsb) $grid(vds) $grid(vgs)
                    }
                    set fields [split $line \t]
                    if {[llength $fields] != 14} {
                        error "$path:$index: [llength $fields] columns, 14 expected"
                    }
                    lassign $fields row_l row_vsb row_vds row_vgs \
                        id gm gds gmbs vth vdsat cgg cgs cgd cdd
                    if {!($row_l eq $l && $row_vsb eq $vsb && $row_vds eq $vds && $row_vgs eq $vgs)} {
                        order $path $index $line [list $l $vsb $vds $vgs]
                    }
                    lappend values(id) $id
                    lappend values(gm) $gm
                    lappend values(gds) $gds
                    lappend values(gmbs) $gmbs
                    lappend values(vth) $vth
                    lappend values(vdsat) $vdsat
                    lappend values(cgg) $cgg
                    lappend values(cgs) $cgs
                    lappend values(cgd) $cgd
                    lappend values(cdd) $cdd
                }

                # Keep each column as the text of its list, which holds a
                # full table to about a tenth of the memory of parsed lists.
                set texts {}
                foreach name $measured {
                    if {[catch {::tcl::mathop::+ {*}$values($name)} sum] || !($sum > -Inf && $sum < Inf)} {
                        check_curve $path $lines $first $size
                    }
                    lappend texts [join $values($name) " "]
                }
                set curve([list $handle $i $j $k]) $texts
                incr k
            }
            incr j
        }
        incr i
    }
    while {$index < $count} {
        incr index
        if {[string trim [lindex $lines $index-1]] ne ""} {
            error "$path:$index: row beyond the grid of $expected rows"
        }
    }

    set facts [dict merge $facts [dict create path $path stamp $stamp \
        width [expr {double($grid(finger_width))}]]]
    foreach key $axes {
        dict set facts grid_$key [lmap value $grid($key) {expr {double($value)}}]
    }
    set header($handle) $facts
}

# A row whose grid values differ from the header's as text may still
# agree as numbers.
proc orcalu::lookup::order {path index line expected} {
    variable tolerance
    variable axes
    set fields [split $line \t]
    foreach axis $axes value [lrange $fields 0 3] grid $expected {
        if {![string is double -strict $value] || [catch {expr {abs($value - $grid)}} difference]} {
            error [bad_field $path $index $line]
        }
        if {$difference > $tolerance} {
            set found [join [lmap axis $axes value [lrange $fields 0 3] {list $axis $value}] ", "]
            set want  [join [lmap axis $axes value $expected {list $axis $value}] ", "]
            error "$path:$index: row at $found is out of grid order ($want expected)"
        }
    }
}

proc orcalu::lookup::short_table {path lines index start expected l vsb vds vgs} {
    set rest [lrange $lines $index end]
    if {[string trim [join $rest ""]] ne ""} {
        error "$path:$index: empty line among the rows"
    }
    set found [expr {$index - $start - 1}]
    error "$path: $found rows, $expected expected from the grid\
        ([llength $l] l, [llength $vsb] vsb, [llength $vds] vds, [llength $vgs] vgs)"
}

# The first field of the curve's rows that is not a finite number.
proc orcalu::lookup::check_curve {path lines first size} {
    variable number
    for {set line $first} {$line < $first + $size} {incr line} {
        set text [lindex $lines $line-1]
        foreach field [split $text \t] {
            if {![regexp "^$number\$" $field] || !($field > -Inf && $field < Inf)} {
                error [bad_field $path $line $text]
            }
        }
    }
}

proc orcalu::lookup::bad_field {path line text} {
    variable number
    variable columns
    foreach name $columns field [split $text \t] {
        if {$name eq ""} {
            break
        }
        if {![regexp "^$number\$" $field] || !($field > -Inf && $field < Inf)} {
            return "$path:$line: $name '$field' is not a finite number"
        }
    }
    return "$path:$line: '$text' is not a row of numbers"
}

# -----------------------------------------------------------------------------
# Lookup
# -----------------------------------------------------------------------------

proc orcalu::lookup::value {handle quantity args} {
    set facts [header $handle]
    set path [dict get $facts path]
    set point [point $path $args]
    lassign [parts $path $quantity] numerator denominator
    set key [dict get $point key]
    set target [dict get $point target]
    variable linear
    set scale [expr {"$numerator $denominator" in $linear ? "linear" : "log"}]

    # grid cells around the point
    set where [dict get $point text]
    foreach axis {l vsb vds} name {L VSB VDS} {
        set grid [dict get $facts grid_$axis]
        set position [place $grid [dict get $point $name] [expr {$axis eq "l" ? "log" : "linear"}]]
        if {$position eq ""} {
            error "$path: $key $target at $where is outside the table\
                ([extent $facts $axis $name])"
        }
        lassign $position index fraction
        if {$fraction == 0} {
            set span($axis) [list $index 1.0]
        } else {
            set span($axis) [list $index [expr {1.0 - $fraction}] [expr {$index + 1}] $fraction]
        }
    }
    if {$key eq "VGS"} {
        set on_vgs [place [dict get $facts grid_vgs] $target]
        if {$on_vgs eq ""} {
            error "$path: $key $target at $where is outside the table\
                ([extent $facts vgs VGS])"
        }
    }

    set terms {}
    foreach {i weight_l} $span(l) {
        foreach {j weight_vsb} $span(vsb) {
            foreach {k weight_vds} $span(vds) {
                set corner [corner_text $facts $i $j $k]
                set values [series $handle $facts [list $i $j $k] $numerator $denominator]
                switch -- $key {
                    VGS {
                        set position $on_vgs
                    }
                    GM_ID {
                        set keys [series $handle $facts [list $i $j $k] GM ID]
                        set top [peak $keys]
                        set position [cross $keys $top $target]
                        if {$position eq ""} {
                            lassign [range $keys $top] low high
                            error "$path: $key $target at $where is outside the table\
                                (gm/id $low to $high at $corner)"
                        }
                    }
                    ID_W {
                        set keys [series $handle $facts [list $i $j $k] ID W]
                        set position [cross $keys 0 $target log]
                        if {$position eq ""} {
                            lassign [range $keys 0] low high
                            error "$path: $key $target at $where is outside the table\
                                (id/W $low to $high at $corner)"
                        }
                    }
                }
                lassign $position m fraction
                set low [lindex $values $m]
                set high [expr {$fraction == 0 ? $low : [lindex $values $m+1]}]
                if {$low eq "" || $high eq ""} {
                    error "$path: $quantity at $key $target, $where is undefined\
                        (zero [string tolower $denominator] at $corner)"
                }
                lappend terms [expr {$weight_l * $weight_vsb * $weight_vds}] \
                    [blend $low $high $fraction $scale]
            }
        }
    }
    return [mix $terms $scale]
}

# Currents, conductances and capacitances are interpolated linearly in
# their logarithm, because below threshold they grow exponentially with the
# gate and body voltages.  Voltages and gm/id are interpolated linearly, and
# so is any quantity that is zero or negative at a needed point.
proc orcalu::lookup::blend {low high fraction scale} {
    if {$fraction == 0} {
        return $low
    }
    if {$scale eq "log" && $low > 0 && $high > 0} {
        return [expr {exp((1.0 - $fraction) * log($low) + $fraction * log($high))}]
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

proc orcalu::lookup::mix {terms scale} {
    set positive [expr {$scale eq "log"}]
    foreach {weight value} $terms {
        if {$value <= 0} {
            set positive 0
        }
    }
    set sum 0.0
    foreach {weight value} $terms {
        set sum [expr {$sum + $weight * ($positive ? log($value) : $value)}]
    }
    return [expr {$positive ? exp($sum) : $sum}]
}

proc orcalu::lookup::point {path words} {
    if {[llength $words] % 2} {
        error "$path: the point '$words' needs pairs of name and value"
    }
    set point [dict create]
    foreach {name value} $words {
        set name [string toupper $name]
        if {$name ni {L VDS VSB VGS GM_ID ID_W}} {
            error "$path: unknown name $name in the point '$words'\
                (L, VDS, VSB and one of VGS, GM_ID, ID_W)"
        }
        if {[dict exists $point $name]} {
            error "$path: $name is given twice in the point '$words'"
        }
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "$path: $name '$value' in the point '$words' is not a number"
        }
        dict set point $name [string trim $value]
    }
    foreach name {L VDS} {
        if {![dict exists $point $name]} {
            error "$path: the point '$words' lacks $name"
        }
    }
    if {![dict exists $point VSB]} {
        dict set point VSB 0
    }
    set keys [lmap name {VGS GM_ID ID_W} {
        expr {[dict exists $point $name] ? $name : [continue]}
    }]
    if {[llength $keys] != 1} {
        error "$path: the point '$words' needs exactly one of VGS, GM_ID, ID_W"
    }
    set key [lindex $keys 0]
    dict set point key $key
    dict set point target [dict get $point $key]
    dict set point text "L [dict get $point L], VDS [dict get $point VDS], VSB [dict get $point VSB]"
    return $point
}

# A quantity is a base name or a ratio A_B of two, returned as numerator
# and denominator (empty for a base name).
proc orcalu::lookup::parts {path quantity} {
    variable quantities
    set name [string toupper $quantity]
    if {[dict exists $quantities $name]} {
        return [list $name ""]
    }
    set pair [split $name _]
    if {[llength $pair] == 2 && [dict exists $quantities [lindex $pair 0]] \
            && [dict exists $quantities [lindex $pair 1]]} {
        return $pair
    }
    error "$path: unknown quantity $quantity\
        (one of [join [dict keys $quantities] { }] or a ratio such as GM_ID)"
}

# Values of a quantity at every vgs of one curve.  A ratio whose
# denominator is zero is left empty there.
proc orcalu::lookup::series {handle facts cell numerator denominator} {
    set top [column $handle $facts $cell $numerator]
    if {$denominator eq ""} {
        return $top
    }
    set bottom [column $handle $facts $cell $denominator]
    return [lmap a $top b $bottom {
        expr {$b == 0 ? "" : double($a) / $b}
    }]
}

proc orcalu::lookup::column {handle facts cell name} {
    variable quantities
    variable curve
    set source [dict get $quantities $name]
    switch -- $source {
        vgs {
            return [dict get $facts grid_vgs]
        }
        width {
            return [lrepeat [llength [dict get $facts grid_vgs]] [dict get $facts width]]
        }
        default {
            return [lindex $curve([list $handle {*}$cell]) $source-4]
        }
    }
}

# Position of x on a grid axis as {index fraction}, or empty outside the
# axis.  The fraction is taken in log L along the lengths, because the
# current of a finger falls roughly as 1/L.
proc orcalu::lookup::place {grid x {scale linear}} {
    variable tolerance
    set last [expr {[llength $grid] - 1}]
    if {$x < [lindex $grid 0] - $tolerance || $x > [lindex $grid end] + $tolerance} {
        return ""
    }
    set index 0
    while {$index < $last && $x >= [lindex $grid $index+1] - $tolerance} {
        incr index
    }
    if {$index == $last} {
        return [list $index 0.0]
    }
    set low [lindex $grid $index]
    set high [lindex $grid $index+1]
    if {double($x) - $low <= $tolerance} {
        return [list $index 0.0]
    }
    if {$scale eq "log" && $low > 0} {
        return [list $index [expr {log(double($x) / $low) / log(double($high) / $low)}]]
    }
    return [list $index [expr {(double($x) - $low) / ($high - $low)}]]
}

# Index of the greatest defined value.
proc orcalu::lookup::peak {values} {
    set best ""
    set index 0
    set found 0
    foreach value $values {
        if {$value ne "" && ($best eq "" || $value > $best)} {
            set best $value
            set found $index
        }
        incr index
    }
    return $found
}

# First segment from start on where the values meet target, as
# {index fraction}, or empty when they never do.  On a log scale the
# fraction is taken in the logarithm of the values where both are positive.
proc orcalu::lookup::cross {values start target {scale linear}} {
    set last [expr {[llength $values] - 1}]
    if {$start == $last} {
        set value [lindex $values $last]
        if {$value ne "" && $value == $target} {
            return [list $last 0.0]
        }
        return ""
    }
    for {set index $start} {$index < $last} {incr index} {
        set low [lindex $values $index]
        set high [lindex $values $index+1]
        if {$low eq "" || $high eq ""} {
            continue
        }
        if {($low <= $target && $target <= $high) || ($high <= $target && $target <= $low)} {
            if {$high == $low} {
                return [list $index 0.0]
            }
            if {$scale eq "log" && $low > 0 && $high > 0 && $target > 0} {
                return [list $index [expr {log(double($target) / $low) / log(double($high) / $low)}]]
            }
            return [list $index [expr {(double($target) - $low) / ($high - $low)}]]
        }
    }
    return ""
}

proc orcalu::lookup::range {values start} {
    set defined [lmap value [lrange $values $start end] {
        expr {$value eq "" ? [continue] : $value}
    }]
    if {![llength $defined]} {
        return {none none}
    }
    set sorted [lsort -real $defined]
    return [list [format %.4g [lindex $sorted 0]] [format %.4g [lindex $sorted end]]]
}

proc orcalu::lookup::extent {facts axis name} {
    set grid [regexp -all -inline {\S+} [dict get $facts $axis]]
    if {[llength $grid] == 1} {
        return "$name $grid only"
    }
    return "$name [lindex $grid 0] to [lindex $grid end]"
}

proc orcalu::lookup::corner_text {facts i j k} {
    set text {}
    foreach name {L VDS VSB} axis {l vds vsb} index [list $i $k $j] {
        lappend text "$name [lindex [dict get $facts $axis] $index]"
    }
    return [join $text ", "]
}

# -----------------------------------------------------------------------------
# Lookup by device and corner
# -----------------------------------------------------------------------------

proc orcalu::lookup {device corner quantity args} {
    return [orcalu::lookup::value [orcalu::lookup::table $device $corner] $quantity {*}$args]
}
