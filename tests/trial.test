# =============================================================================
# trial.test   specification files run through the command line
# =============================================================================

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require orcalu

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs  [file join $root build tests trial]
source [file join $root tests project.tcl]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc orcalu {folder args} {
    return [run $folder tclsh bin/orcalu {*}$args]
}

# Exit status, stdout and stderr of a command run in folder.
proc streams {folder args} {
    global runs
    file mkdir $runs
    set errors [file join $runs stderr.txt]
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$args 2> $errors} output options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run '$args': $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output [string trimright [slurp $errors] \n]]
}

# Every file under build/preamp with its bytes.
proc outputs {folder} {
    set digests [dict create]
    set pending [list [file join $folder build preamp]]
    while {[llength $pending]} {
        set pending [lassign $pending directory]
        foreach path [lsort [glob -nocomplain -directory $directory *]] {
            if {[file isdirectory $path]} {
                lappend pending $path
            } else {
                set channel [open $path rb]
                dict set digests [file tail $directory]/[file tail $path] [read $channel]
                close $channel
            }
        }
    }
    return $digests
}

proc use_spec {folder case} {
    global cases
    file copy -force [file join $cases $case] [file join $folder blocks preamp spec.tcl]
}

proc default_spec {folder} {
    global root
    file copy -force [file join $root blocks preamp spec.tcl] [file join $folder blocks preamp spec.tcl]
}

set project [copy_project [file join $runs project]]
lassign [run $project make --no-print-directory] made made_output
set before [outputs $project]

# -----------------------------------------------------------------------------
# Default specification
# -----------------------------------------------------------------------------

test trial-1.1 {make builds the default specification} -body {
    list $made [dict exists $before preamp/sizes.tcl] [dict exists $before preamp/preamp.gds]
} -result {0 1 1}

test trial-1.2 {make ends with the predicted figures beside their limits} -body {
    set lines [split [string trim $made_output] \n]
    set table [lrange $lines end-13 end]
    list [lindex $table 0] \
        [llength [lsearch -all -regexp $table {^(zin_1mhz_ohm|gain_code16|idd_active_ua) .* row }]] \
        [llength [lsearch -all -regexp $table {^margin_\w+_v .* headroom$}]] \
        [lrange $lines end-2 end]
} -result [list "predicted figures of the preamplifier at tt beside the specification's limits,\
    first-cut estimates" 3 4 [list \
    "The figures are first-cut estimates at tt alone, from fixed device constants, and can be" \
    "off at tt as well. The rows must hold at all five corners, and only signoff run judges them." \
    "The other predicted figures are in build/preamp/predicted.txt."]]

test trial-1.3 {the table's margins are the limits less the predicted figures} -body {
    set predicted [dict create]
    foreach line [split [slurp [file join $project build preamp predicted.txt]] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            dict set predicted $name $value
        }
    }
    set margins [dict create]
    foreach line [split [slurp [file join $project build preamp margins.txt]] \n] {
        if {[regexp {^(\w+)\s+(\S+)\s+.*\s(\S+)\s+(row \w+|headroom)$} $line -> name value margin]} {
            dict set margins $name $margin
        }
    }
    list [expr {abs([dict get $margins idd_active_ua] - (100 - [dict get $predicted idd_active_ua])) < 0.01}] \
        [expr {abs([dict get $margins zin_1mhz_ohm] - (200 - [dict get $predicted zin_1mhz_ohm])) < 0.1}] \
        [expr {abs([dict get $margins gain_code16] - ([dict get $predicted gain_code16] - 0.95)) < 1e-4}] \
        [expr {[dict get $margins margin_pg_peak_v] == [dict get $predicted margin_pg_peak_v]}]
} -result {1 1 1 1}

# -----------------------------------------------------------------------------
# Refused specifications
# -----------------------------------------------------------------------------

# Each case must exit 1 with one line naming the key or path and leave every
# earlier build output as it was.
set refused {
    spec_misspelt_key.tcl          {*blocks/preamp/spec.tcl: unknown key 'detecter_pf'*}
    spec_missing_key.tcl           {*blocks/preamp/spec.tcl lacks 'peak_ua' (from 10 to 5000 uA)}
    spec_duplicate_key.tcl         {*blocks/preamp/spec.tcl: key 'core_ua' is given twice}
    spec_odd_list.tcl              {*blocks/preamp/spec.tcl: key 'bits' has no value}
    spec_no_spec.tcl               {*blocks/preamp/spec.tcl sets no 'spec'}
    spec_missing_brace.tcl         {*blocks/preamp/spec.tcl cannot be read: the command on line 5 has a brace*}
    spec_runs_command.tcl          {*blocks/preamp/spec.tcl cannot be read: invalid command name "exec"}
    spec_peak_50000.tcl            {*peak_ua = '50000' is outside the range the generators can draw, from 10 to 5000 uA}
    spec_i1_2000.tcl               {*i1_ua = '2000' is outside the range the generators can draw, from 5 to 100 uA}
    spec_bits_60.tcl               {*bits = '60' is outside the range the generators can draw, exactly 6 (*}
    spec_bits_4.tcl                {*bits = '4' is outside the range the generators can draw, exactly 6 (*}
    spec_follower_001.tcl          {*follower_ua = '0.01' is outside the range the generators can draw, from 0.5 to 50 uA}
    spec_detector_negative.tcl     {*detector_pf = '-5' is outside the range the generators can draw, from 1 to 100 pF}
    spec_core_negative.tcl         {*core_ua = '-1.6' is outside the range*}
    spec_core_zero.tcl             {*core_ua = '0' is outside the range*}
    spec_core_text.tcl             {*core_ua = 'abc' is not a finite number; it must be from 0.5 to 5 uA}
    spec_core_nan.tcl              {*core_ua = 'nan' is not a finite number*}
    spec_core_inf.tcl              {*core_ua = 'inf' is not a finite number*}
    spec_input_units_0.tcl         {*input_units = '0' is outside the range the generators can draw, exactly 16 (*}
    spec_input_units_8.tcl         {*input_units = '8' is outside the range the generators can draw, exactly 16 (*}
    spec_input_units_fraction.tcl  {*input_units = '16.5' is not an integer*}
    spec_unit_l_off_grid.tcl       {*unit_l = '1.003' is off the 0.005 um grid*}
    spec_rest_above_i1.tcl         {orcalu: mirror_rest_ua = 10.0 must be below i1_ua = 8.0*}
    spec_follower_small_mim.tcl    {orcalu: sizing stops: MIM cnd needs a side of 83.630 um, outside the 2.0 to 70.0 um that is drawn}
    spec_margin_past.tcl           {orcalu: sizing stops, so no sizes are written: headroom: margin_pg_peak_v = -8.7*e-05 at tt against min 0 V, 8.7*e-05 V short}
    spec_idd_past.tcl              {orcalu: sizing stops, so no sizes are written: row idd_active: idd_active_ua = 100.03* at tt against max 100 uA, 0.03* uA short}
    spec_extra_word.tcl            {*blocks/preamp/spec.tcl: key 'detector_pf' = '10.0' is followed by 'pF', which is no key}
    spec_key_without_value.tcl     {*blocks/preamp/spec.tcl: key 'core_ua' has no value before key 'i1_ua'}
}

set number 0
foreach {case pattern} $refused {
    test trial-2.[incr number] "$case is refused in one line" -body {
        use_spec $project $case
        lassign [orcalu $project size preamp] status output
        default_spec $project
        list $status [llength [split $output \n]] [string match $pattern $output] \
            [string match "*while executing*" $output] [expr {[outputs $project] eq $before}]
    } -result {1 1 1 0 1}
}

# A copied file keeps its time, so the edited spec.tcl is dated after the
# build as an editor would leave it.
test trial-3.1 {make stops on a refused specification and keeps the build} -body {
    use_spec $project spec_follower_001.tcl
    set sizes [file join $project build preamp sizes.tcl]
    file mtime [file join $project blocks preamp spec.tcl] [expr {[file mtime $sizes] + 1}]
    lassign [run $project make --no-print-directory] status output
    default_spec $project
    list [expr {$status != 0}] [string match "*orcalu: specification*follower_ua*" $output] \
        [string match "*while executing*" $output] [expr {[outputs $project] eq $before}]
} -result {1 1 0 1}

test trial-3.2 {ORCALU_DEBUG=1 adds the Tcl trace} -body {
    use_spec $project spec_core_text.tcl
    set env(ORCALU_DEBUG) 1
    lassign [orcalu $project size preamp] status output
    unset env(ORCALU_DEBUG)
    default_spec $project
    list $status [string match "*core_ua*while executing*" $output]
} -result {1 1}

test trial-3.3 {the default specification sizes again to the same files} -body {
    set sizes [file join $project build preamp sizes.tcl]
    file mtime [file join $project blocks preamp spec.tcl] [expr {[file mtime $sizes] + 1}]
    lassign [run $project make --no-print-directory] status output
    set after [outputs $project]
    set same {}
    foreach name {preamp/sizes.tcl preamp/predicted.txt preamp/margins.txt
                  views/preamp.spice benches/gain.spice benches/supply.spice benches/zin.spice} {
        lappend same [expr {[dict get $after $name] eq [dict get $before $name]}]
    }
    list $status $same
} -result {0 {1 1 1 1 1 1 1}}

# -----------------------------------------------------------------------------
# Specifications that size
# -----------------------------------------------------------------------------

set sized [copy_project [file join $runs sized]]

foreach {number case margin} {
    1 spec_margin_inside.tcl  {margin_pg_peak_v *5.42*e-05  min 0 V *5.42*e-05  headroom}
    2 spec_idd_inside.tcl     {idd_active_ua *99.98  max 100 uA *0.01875  row idd_active}
} {
    test trial-4.$number "$case sizes just inside its limit" -body {
        use_spec $sized $case
        lassign [orcalu $sized size preamp] status output
        set table [split [slurp [file join $sized build preamp margins.txt]] \n]
        list $status [llength [lsearch -all -glob $table $margin]]
    } -result {0 1}
}

test trial-4.3 {a 30 pF detector reaches the benches that hold a detector} -body {
    use_spec $sized spec_detector_30pf.tcl
    orcalu $sized size preamp
    orcalu $sized views preamp
    set found {}
    foreach bench {gain supply zin} {
        set text [slurp [file join $sized build preamp views benches $bench.spice]]
        set title [lindex [split $text \n] 0]
        lappend found $bench [string match "* 30 pF detector" $title] \
            [regexp -all -line {^cdet in 0 30p$} $text] [regexp -all -line {^cdet } $text]
    }
    set found
} -result {gain 1 1 1 supply 1 1 1 zin 0 0 0}

test trial-4.4 {the default specification gives benches with 10 pF} -body {
    default_spec $sized
    orcalu $sized size preamp
    orcalu $sized views preamp
    set text [slurp [file join $sized build preamp views benches gain.spice]]
    list [string match "* 10 pF detector" [lindex [split $text \n] 0]] \
        [regexp -all -line {^cdet in 0 10p$} $text]
} -result {1 1}

# make sim runs on the views built from the changed specification, so its
# deck holds the 30 pF detector while the committed one holds 10 pF.
test trial-4.5 {make sim runs a bench on the views of a changed specification} -body {
    use_spec $sized spec_detector_30pf.tcl
    set spec [file join $sized blocks preamp spec.tcl]
    file mtime $spec [expr {[file mtime [file join $sized build preamp sizes.tcl]] + 1}]
    lassign [run $sized make --no-print-directory sim BENCH=gain CORNER=tt] status output
    default_spec $sized
    set deck [slurp [file join $sized build signoff preamp.sim.gain spec gain tt run.sp]]
    list $status [regexp -all -line {^cdet in 0 30p$} $deck] \
        [regexp {gain tt: .*gain_code16=} $output] [string match "*Not a sign-off. Schematic*" $output]
} -result {0 1 1 1}

test trial-4.6 {make sim, mc and crossings hand ORCALU_WORKERS to signoff as its core count} -body {
    set lines {}
    foreach target {sim mc crossings} {
        lassign [run $sized env ORCALU_WORKERS=3 make --no-print-directory -n $target] status output
        lappend lines [llength [regexp -all -inline -line {^\s*signoff sim .* -j 3 .*$} $output]]
    }
    set lines
} -result {1 2 2}

test trial-4.7 {without ORCALU_WORKERS make sim lets signoff choose} -body {
    lassign [run $sized env -u ORCALU_WORKERS make --no-print-directory -n sim] status output
    list $status [regexp -- { -j } $output]
} -result {0 0}

# -----------------------------------------------------------------------------
# Corner header for plain ngspice runs
# -----------------------------------------------------------------------------

test trial-5.1 {orcalu header prints the .spiceinit lines and the corner header} -body {
    lassign [orcalu $root header ss_cold] status output
    set comments [lsearch -all -inline -glob [split $output \n] {\*   *}]
    set corner [orcalu::spec::corner [file join $root signoff preamp.limits.toml] ss_cold]
    list $status $comments [string first [string trim [orcalu::kit::header $corner]] $output]
} -match glob -result {0 {{*   set ngbehavior=hsa} {*   set ng_nomodcheck} {*   set num_threads=1}} [1-9]*}

test trial-5.2 {orcalu header of an unknown corner fails in one line} -body {
    orcalu $root header nocorner
} -result {1 {orcalu: unknown corner 'nocorner'; the specification and signoff/crossings.toml name tt, ss_cold, ss_hot, ff_cold, ff_hot, ss_cold_rlow, *, tt_hv}} \
    -match glob

test trial-5.2.1 {orcalu header prints a crossing of make crossings} -body {
    lassign [orcalu $root header ss_cold_rlow] status output
    list $status [regexp -all -line {^\* corner ss_cold_rlow: ss fets, res low, cap low, kit sky130A$} $output] \
        [regexp -all -line {^\.param vdd=1\.71$} $output] [regexp -all -line {^\.temp -40$} $output]
} -result {0 1 1 1}

# The corner's rescap file includes the kit's fixed-width resistor names
# itself, so the header must not read them again.
test trial-5.3 {a bench run by hand as the README gives it prints its figures and no warning} -body {
    lassign [hand_run [file join $runs hand] tt zin] status output
    set zin [dict get [orcalu::sim::figures $output zin_1mhz_ohm] zin_1mhz_ohm]
    list $status [expr {$zin > 20 && $zin < 200}] [regexp -all -nocase -line {warning|redefin} $output]
} -result {0 1 0}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

set verbs {{size NAME} {views NAME} {views-detector NAME PF FOLDER} {commit NAME} {layout NAME}
           {dcpath NAME} tables table-files bench-tables {rows FOLDER SPEC} {header CORNER}
           {post NAME BENCH} {stress NAME VIEWS} crossing-corners limit-corners kit help}

# Two spaces at least part a command's arguments from its text, the
# longest command too.
test trial-6.1 {orcalu help lists every command on one line each} -body {
    lassign [streams $root tclsh bin/orcalu help] status output errors
    set lines [split $output \n]
    list $status $errors [llength $lines] [lsort -unique [lmap verb $verbs {
        llength [lsearch -all -regexp $lines "^\\s+[string map {{ } {\s+}} $verb]\\s{2,}\\S"]
    }]]
} -result {0 {} 18 1}

# The reader is gone before orcalu writes, so every write meets a closed pipe.
test trial-6.1.1 {orcalu help into a pipe closed early ends quietly} -body {
    streams $root sh -c "(sleep 0.3; tclsh bin/orcalu help) | true"
} -result {0 {} {}}

foreach {number option} {2 -h 3 --help} {
    test trial-6.$number "orcalu $option is orcalu help" -body {
        set help [streams $root tclsh bin/orcalu help]
        lassign [streams $root tclsh bin/orcalu $option] status output errors
        list $status [expr {$output eq [lindex $help 1]}] $errors
    } -result {0 1 {}}
}

test trial-6.4 {orcalu without arguments prints its usage} -body {
    streams $root tclsh bin/orcalu
} -result {2 {} {usage: orcalu COMMAND [ARGUMENT ...]; `orcalu help` lists the commands}}

test trial-6.5 {an unknown command is named} -body {
    streams $root tclsh bin/orcalu xyz preamp
} -result {2 {} {orcalu: unknown command 'xyz'; `orcalu help` lists the commands}}

set number 0
foreach {line usage} {
    size                  {orcalu size NAME}
    {post preamp}         {orcalu post NAME BENCH}
    {header tt ss_cold}   {orcalu header CORNER}
    {kit preamp}          {orcalu kit}
    {help size}           {orcalu help}
} {
    set command [lindex $line 0]
    test trial-6.6.[incr number] "orcalu $line names the arguments of $command" -body {
        streams $root tclsh bin/orcalu {*}$line
    } -result [list 2 {} "orcalu: wrong number of arguments for $command, use: $usage"]
}

test trial-6.9.3 {orcalu views-detector refuses a detector that is not a positive number} -body {
    streams $root tclsh bin/orcalu views-detector preamp -3 [file join $runs det]
} -result {1 {} {orcalu: the detector capacitance must be a positive number of pF, not '-3'}}

test trial-6.9.4 {a 3 pF detector reaches the decks of views-detector, the schematic unchanged} -body {
    set folder [file join $runs det3]
    orcalu $root views-detector preamp 3 $folder
    set wake [slurp [file join $folder benches wakeup.spice]]
    set schematic [slurp [file join $folder preamp.spice]]
    set committed [slurp [file join $root views preamp preamp.spice]]
    list [regexp -all -line {^cdet in 0 3p$} $wake] [string match "* 3 pF detector" [lindex [split $wake \n] 0]] \
        [string equal [lrange [split $schematic \n] 3 end] [lrange [split $committed \n] 3 end]]
} -result {1 1 1}

test trial-6.9.7 {orcalu limit-corners lists the specification's five corners} -body {
    streams $root tclsh bin/orcalu limit-corners
} -result {0 tt,ss_cold,ss_hot,ff_cold,ff_hot {}}

test trial-6.9.6 {orcalu crossing-corners lists the corners that the specification lacks} -body {
    lassign [streams $root tclsh bin/orcalu crossing-corners] status output errors
    list $status [lindex [split $output ,] 0] [expr {"tt" in [split $output ,]}]
} -result {0 ss_cold_rlow 0}

test trial-6.7.1 {an unknown bench is refused before SIGNOFF_DIR, with the post scripts} -body {
    lassign [streams $root env -u SIGNOFF_DIR tclsh bin/orcalu post preamp nosuch] status output errors
    list $status $output [llength [split $errors \n]] [string match \
        "orcalu: preamp has no bench 'nosuch' (benches with a post script: gain, linearity, transfer*)" $errors]
} -result {1 {} 1 1}

test trial-6.7.2 {a bench without a post script is refused before SIGNOFF_DIR} -body {
    streams $root env -u SIGNOFF_DIR tclsh bin/orcalu post preamp zin
} -result {1 {} {orcalu: bench zin has no post script (benches with one: gain, linearity, transfer, startup, startup_slow, wakeup, wakeup_full)}}

test trial-6.8 {the gain post script on a zin run names the run.log and the likely cause} -body {
    set folder [file join $runs zin_run]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "Circuit: * zin bench\n\nzin_1mhz_ohm        =  1.23456e+02"
    close $channel
    lassign [streams $root env SIGNOFF_DIR=$folder tclsh bin/orcalu post preamp gain] status output errors
    list $status $output $errors
} -result [list 1 {} "orcalu: [file join $runs zin_run run.log] holds no gain bench output\
    (figure gain_code0 is missing), so it is likely another bench's run or a failed run"]

# -----------------------------------------------------------------------------
# Kit check
# -----------------------------------------------------------------------------

set kit_hint "PDK_ROOT must name the folder that holds the sky130A kit,\
    with its models and Magic files under \$PDK_ROOT/sky130A/libs.tech"

test trial-7.1 {orcalu kit finds the kit in one line} -body {
    streams $root tclsh bin/orcalu kit
} -result {0 {orcalu: PDK_ROOT holds the sky130A kit's continuous models and Magic files} {}}

test trial-7.2 {orcalu kit without PDK_ROOT says what it must hold} -body {
    streams $root env -u PDK_ROOT tclsh bin/orcalu kit
} -result [list 1 {} "orcalu: PDK_ROOT is not set; $kit_hint"]

test trial-7.3 {orcalu header without PDK_ROOT writes nothing to stdout} -body {
    streams $root env -u PDK_ROOT tclsh bin/orcalu header tt
} -result [list 1 {} "orcalu: PDK_ROOT is not set; $kit_hint"]

# A kit folder with the models but without the Magic files, which are then
# added one at a time.
set fake [file join $runs fake_pdk]
file delete -force $fake
file mkdir [file join $fake sky130A libs.tech combined continuous]
set number 0
foreach {file missing} {
    sky130A.magicrc  {Magic startup file under PDK_ROOT (*/sky130A/libs.tech/magic/sky130A.magicrc)}
    sky130A.tech     {Magic technology file under PDK_ROOT (*/sky130A/libs.tech/magic/sky130A.tech)}
} {
    test trial-7.4.[incr number] "orcalu kit names a missing $file" -body {
        lassign [streams $root env PDK_ROOT=$fake tclsh bin/orcalu kit] status output errors
        list $status $output [string match "orcalu: kit sky130A has no $missing; $kit_hint" $errors]
    } -result {1 {} 1}
    file mkdir [file join $fake sky130A libs.tech magic]
    close [open [file join $fake sky130A libs.tech magic $file] w]
}

test trial-7.5 {make without PDK_ROOT stops at the kit before sizing} -body {
    set bare [copy_project [file join $runs bare]]
    lassign [run $bare env -u PDK_ROOT make --no-print-directory] status output
    set lines [split $output \n]
    list [expr {$status != 0}] [lrange $lines 0 1] [file exists [file join $bare build]]
} -result [list 1 [list {tclsh bin/orcalu kit} "orcalu: PDK_ROOT is not set; $kit_hint"] 0]

# A scratch copy whose limits file names a kit that is not on this machine.
set nokit [copy_project [file join $runs nokit]]
set limits [file join $nokit signoff preamp.limits.toml]
set text [slurp $limits]
set channel [open $limits w]
puts -nonewline $channel [regsub -line {^kit\s*=.*$} $text {kit  = "nokit"}]
close $channel
set nokit_refusal "orcalu: $limits names the kit 'nokit', which is not on this machine;\
    the kits here: sky130 (\$PDK_ROOT/sky130A)"

test trial-7.7 {make refuses a kit that is not on this machine before it builds anything} -body {
    lassign [run $nokit make --no-print-directory] status output
    list [expr {$status != 0}] [lrange [split $output \n] 0 1] [file exists [file join $nokit build]]
} -result [list 1 [list {tclsh bin/orcalu kit} $nokit_refusal] 0]

test trial-7.8 {orcalu header and tables refuse the kit as well} -body {
    list [streams $nokit tclsh bin/orcalu header tt] [streams $nokit tclsh bin/orcalu tables]
} -result [list [list 1 {} $nokit_refusal] [list 1 {} $nokit_refusal]]

test trial-7.6 {make checks the kit first and leaves built sizes as they are} -body {
    lassign [run $project make --no-print-directory] status output
    set lines [split $output \n]
    list $status [lrange $lines 0 1] [llength [lsearch -all -glob $lines "*orcalu size*"]]
} -result {0 {{tclsh bin/orcalu kit} {orcalu: PDK_ROOT holds the sky130A kit's continuous models and Magic files}} 0}

cleanupTests
