# =============================================================================
# size.test   targets reader and sizing gates of the preamplifier
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root   [file dirname [file dirname [file normalize [info script]]]]
set limits [file join $root signoff preamp.limits.toml]
set runs   [file join $root build tests size]
file mkdir $runs

source [file join $root blocks preamp size.tcl]

set default {
    detector_pf 10.0  peak_ua 484.0  core_ua 1.6  i1_ua 22.0  mirror_rest_ua 3.5
    p2_ua 8.0  follower_ua 4.0  unit_wl 8.0  unit_l 1.0  input_units 16  bits 6
}

proc write_spec {name spec} {
    set path [file join $::runs $name.tcl]
    set channel [open $path w]
    puts $channel "set spec {$spec}"
    close $channel
    return $path
}

proc targets {name spec} {
    return [orcalu::spec::targets [write_spec $name $spec] $preamp::size::targets]
}

# -----------------------------------------------------------------------------
# Ranges of the targets
# -----------------------------------------------------------------------------

test size-1.1 {the default targets read back unchanged} -body {
    expr {[targets default $default] eq [dict create {*}$default]}
} -result 1

test size-1.2 {every target of the schema is in the default specification} -body {
    lsort [dict keys $preamp::size::targets]
} -result [lsort [dict keys $default]]

# Each end of each range reads, and a value just past it fails.
set number 0
dict for {key rule} $preamp::size::targets {
    set integer [dict exists $rule integer]
    set step [expr {$integer ? 1 : ([dict exists $rule grid] ? [dict get $rule grid] : 1e-6)}]
    foreach {end past} [list \
            [dict get $rule min] [expr {[dict get $rule min] - $step}] \
            [dict get $rule max] [expr {[dict get $rule max] + $step}]] {
        test size-2.[incr number] "$key at $end reads" -body {
            dict get [targets $key [dict replace $default $key $end]] $key
        } -result $end
        test size-2.[incr number] "$key at $past fails" -body {
            targets $key [dict replace $default $key $past]
        } -returnCodes error -match glob -result "*: $key = '$past' is outside the range*"
    }
}

test size-3.1 {a target on its grid reads} -body {
    dict get [targets grid [dict replace $default unit_l 1.005]] unit_l
} -result 1.005

test size-3.2 {a target off its grid fails} -body {
    targets grid [dict replace $default unit_l 1.002]
} -returnCodes error -match glob -result "*unit_l = '1.002' is off the 0.005 um grid*"

test size-3.3 {an integer target written as a decimal fails} -body {
    targets integer [dict replace $default bits 6.0]
} -returnCodes error -match glob -result "*bits = '6.0' is not an integer*"

test size-3.4 {a hexadecimal target fails} -body {
    targets hex [dict replace $default core_ua 0x2]
} -returnCodes error -match glob -result "*core_ua = '0x2' is not a finite number*"

test size-3.5 {a target of 1e999 fails} -body {
    targets huge [dict replace $default core_ua 1e999]
} -returnCodes error -match glob -result "*core_ua = '1e999' is not a finite number*"

test size-3.6 {a missing specification file fails with its path} -body {
    orcalu::spec::targets [file join $runs nothing.tcl] $preamp::size::targets
} -returnCodes error -match glob -result "specification */nothing.tcl is missing or unreadable"

test size-3.7 {a key given twice fails even with the same value} -body {
    targets twice "$default core_ua 1.6"
} -returnCodes error -match glob -result "*key 'core_ua' is given twice"

test size-3.8 {an unclosed quote is found on its line} -body {
    set path [file join $runs quote.tcl]
    set channel [open $path w]
    puts $channel "# targets\n\nset spec \"detector_pf 10.0\npeak_ua 484.0\n"
    close $channel
    orcalu::spec::targets $path $preamp::size::targets
} -returnCodes error -match glob -result "*cannot be read: the command on line 3 has a brace, bracket or quote that is never closed"

# -----------------------------------------------------------------------------
# Margins against the limits file
# -----------------------------------------------------------------------------

proc margin {name value} {
    foreach row [preamp::size::margins [dict create $name $value] $::limits] {
        if {[lindex $row 0] eq $name} {
            return [format %.6g [lindex $row 3]]
        }
    }
    error "no row for $name"
}

test size-4.1 {a gain just below its least value is short} -body {
    margin gain_code16 0.9499
} -result -0.0001

test size-4.2 {a gain just above its greatest value is short} -body {
    margin gain_code16 1.0501
} -result -0.0001

test size-4.3 {a two-sided margin is the nearer end, low side nearer} -body {
    margin gain_code16 0.96
} -result 0.01

test size-4.4 {a two-sided margin is the nearer end, high side nearer} -body {
    margin gain_code16 1.04
} -result 0.01

test size-4.5 {a supply current just past its limit is short} -body {
    margin idd_active_ua 100.001
} -result -0.001

test size-4.6 {an impedance just inside its limit has margin} -body {
    margin zin_1mhz_ohm 199.9
} -result 0.1

test size-4.7 {a headroom margin is its own figure} -body {
    margin margin_md_rest_v -0.002
} -result -0.002

test size-4.8 {a figure without a limit has no margin} -body {
    lindex [preamp::size::margins {gm1_us 389} $limits] 0
} -result {gm1_us 389 {} {} {} {}}

test size-4.9 {a limits file without a held row fails} -body {
    set path [file join $runs no_row.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"
    puts $channel "\[\[spec\]\]\nname = \"zin_1mhz\"\nfigure = \"zin.zin_1mhz_ohm\"\nmax = 200\n"
    close $channel
    preamp::size::margins {zin_1mhz_ohm 80} $path
} -returnCodes error -match glob -result "*no_row.toml has no row 'gain_code16'"

test size-4.10 {a missing limits file fails} -body {
    preamp::size::margins {zin_1mhz_ohm 80} [file join $runs nothing.toml]
} -returnCodes error -match glob -result "limits file */nothing.toml is missing or unreadable"

test size-4.11 {the table lists only figures that have a limit} -body {
    set table [preamp::size::margins {gm1_us 389 zin_1mhz_ohm 80 margin_md_rest_v 0.25} $limits]
    set lines [split [preamp::size::format_margins $table] \n]
    list [llength [lsearch -all -regexp $lines {^(gm1_us|zin_1mhz_ohm|margin_md_rest_v) }]] \
        [llength [lsearch -all -regexp $lines {^gm1_us }]]
} -result {2 0}

# -----------------------------------------------------------------------------
# Drawn limits of derived devices
# -----------------------------------------------------------------------------

proc drawn {kind w l} {
    preamp::size::drawn [dict create part [dict create kind $kind w $w l $l]]
    return drawn
}

test size-5.1 {a MIM of the smallest side is drawn} -body {
    drawn cap 2.0 5.0
} -result drawn

test size-5.2 {a MIM just under the smallest side fails} -body {
    drawn cap 5.0 1.995
} -returnCodes error -match glob -result "sizing stops: MIM part needs a side of 1.995 um*"

test size-5.3 {a MIM of a row's width is drawn} -body {
    drawn cap 70.0 70.0
} -result drawn

test size-5.4 {a MIM just over a row's width fails} -body {
    drawn cap 70.005 10.0
} -returnCodes error -match glob -result "sizing stops: MIM part needs a side of 70.0* um*"

test size-5.5 {a resistor segment of the kit's least length is drawn} -body {
    drawn res 0.35 0.5
} -result drawn

test size-5.6 {a resistor segment just under the kit's least length fails} -body {
    drawn res 0.35 0.495
} -returnCodes error -match glob -result "sizing stops: resistor part needs segments of 0.495 um*"

test size-5.7 {a transistor with the tables' finger width is drawn} -body {
    drawn nfet 2.0 1
} -result drawn

test size-5.8 {a transistor with fingers just narrower than the tables' fails} -body {
    drawn pfet 1.995 1
} -returnCodes error -result "sizing stops: part is drawn with fingers of 1.995 um, but the device\
    tables hold fingers of 2 um; only the switches, start-up and logic (core_sw, mpd, switch_n,\
    switch_p, su_switch, su_pull, su_kill, su_start, clamp_late, pd_delay, sw_min_n, sw_min_p, logic_n,\
    logic_p) may use other widths"

test size-5.9 {a transistor with fingers just wider than the tables' fails} -body {
    drawn nfet 2.005 1
} -returnCodes error -match glob -result "sizing stops: part is drawn with fingers of 2.005 um, but*"

test size-5.10 {a logic device of 0.42 um fingers is drawn} -body {
    preamp::size::drawn [dict create logic_n [dict create kind nfet w 0.42 l 0.15 nf 1]]
    return drawn
} -result drawn

test size-5.11 {the default sizes hold the tables' finger width outside the switches and logic} -body {
    set sizes [dict get [preamp::size::run [targets default $default]] sizes]
    lsort [dict keys [dict filter $sizes script {name device} {
        expr {[dict get $device kind] in {nfet pfet} && [dict get $device w] != 2}
    }]]
} -result {logic_n logic_p pd_delay su_pull su_start su_switch sw_min_n sw_min_p}

# -----------------------------------------------------------------------------
# Sizing stops
# -----------------------------------------------------------------------------

test size-6.1 {sizing that stops writes no files} -body {
    set build [file join $runs stopped]
    file delete -force $build
    file mkdir $build
    set path [write_spec stopped [dict replace $default peak_ua 2346]]
    catch {preamp::size::main $path $limits $build} message
    list [glob -nocomplain -directory $build *] [string match "*margin_pg_peak_v*short" $message]
} -result {{} 1}

test size-6.2 {sizing just inside every limit writes its three files} -body {
    set build [file join $runs inside]
    file delete -force $build
    file mkdir $build
    preamp::size::main [write_spec inside [dict replace $default peak_ua 2345]] $limits $build
    lsort [glob -directory $build -tails *]
} -result {margins.txt predicted.txt sizes.tcl}

test size-6.3 {sizing that predicts no figure for a held row fails} -body {
    set build [file join $runs unpredicted]
    file delete -force $build
    file mkdir $build
    set saved $preamp::size::rows
    dict set preamp::size::rows idd_active idd_standby_ua
    catch {preamp::size::main [write_spec unpredicted $default] $limits $build} message
    set preamp::size::rows $saved
    list $message [glob -nocomplain -directory $build *]
} -result {{sizing predicts no idd_standby_ua, so row idd_active cannot be held} {}}

cleanupTests
