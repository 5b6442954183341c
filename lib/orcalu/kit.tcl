# =============================================================================
# kit.tcl   SKY130 kit facts and corner model headers
# =============================================================================

namespace eval orcalu::kit {
    # kit names of the limits file and their folders under PDK_ROOT
    variable kits {
        sky130  sky130A
    }

    variable devices {
        nfet  sky130_fd_pr__nfet_01v8
        pfet  sky130_fd_pr__pfet_01v8
        res   sky130_fd_pr__res_high_po
        cap   sky130_fd_pr__cap_mim_m3_1
    }

    # process, resistor and capacitor spellings of the kit's parameter files
    variable process_files {tt tt ss ss ff ff sf sf fs fs}
    variable rescap_files  {typical nom nom nom high high low low}

    # the rescap files spell the nominal resistor and capacitor typical
    variable rescap_spellings {nom typical high high low low}

    variable models {
        models_global.spice
        models_fet.spice
        models_bjt.spice
        models_diodes.spice
        models_resistors.spice
        models_capacitors.spice
    }

    # the solver of signoff's decks (the [spice] options of signoff/preamp.toml)
    variable solver {klu}

    # the kit's own switches, set before any parameter file is read
    variable switches {
        mc_pr_switch       0
        corner_factor      1
        process_mc_factor  1
        mismatch_factor    1
    }
}

# -----------------------------------------------------------------------------
# Kit folders
# -----------------------------------------------------------------------------

proc orcalu::kit::root {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {$::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is empty"
    }
    return $::env(PDK_ROOT)
}

# The kit folder of the kit that a limits file names.  A kit this tool has
# no folder for is refused before any of its files is looked for.
proc orcalu::kit::named {limits} {
    variable kits
    set spec [orcalu::spec::read $limits]
    if {![dict exists $spec kit]} {
        error "$limits names no kit"
    }
    set name [dict get $spec kit]
    if {![dict exists $kits $name]} {
        set known [lmap {kit folder} $kits {string cat "$kit (\$PDK_ROOT/$folder)"}]
        error "$limits names the kit '$name', which is not on this machine; the kits here:\
            [join $known {, }]"
    }
    return [dict get $kits $name]
}

proc orcalu::kit::continuous {{kit sky130A}} {
    set folder [file join [root] $kit libs.tech combined continuous]
    if {![file isdirectory $folder]} {
        error "kit $kit has no continuous models under PDK_ROOT ($folder)"
    }
    return $folder
}

# The kit's startup file for Magic, which loads the technology file beside it.
proc orcalu::kit::magic_rc {{kit sky130A}} {
    set folder [file join [root] $kit libs.tech magic]
    set rc     [file join $folder $kit.magicrc]
    set tech   [file join $folder $kit.tech]
    if {![file isfile $rc]} {
        error "kit $kit has no Magic startup file under PDK_ROOT ($rc)"
    }
    if {![file isfile $tech]} {
        error "kit $kit has no Magic technology file under PDK_ROOT ($tech)"
    }
    return $rc
}

proc orcalu::kit::device {kind} {
    variable devices
    if {![dict exists $devices $kind]} {
        error "unknown device kind '$kind'"
    }
    return [dict get $devices $kind]
}

# -----------------------------------------------------------------------------
# Corner header
# -----------------------------------------------------------------------------

# The kit's library file pairs ss and ff transistors only with nominal res
# and cap, and two of its sections in one deck stop ngspice.  Every corner
# is therefore assembled as the kit's section for its process is, with the
# corner's res and cap files in place of the nominal ones, which is also
# what signoff's decks read.
proc orcalu::kit::header {corner args} {
    variable process_files
    variable rescap_files
    variable rescap_spellings
    variable models
    variable switches
    variable solver

    set options [dict merge {kit sky130A mismatch 0} $args]
    set kit [dict get $options kit]
    set folder [continuous $kit]

    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner lacks '$key': $corner"
        }
    }
    set process [dict get $corner process]
    if {![dict exists $process_files $process]} {
        error "corner [dict get $corner name]: unknown process '$process'"
    }
    foreach key {res cap} {
        set value typical
        if {[dict exists $corner $key]} {
            set value [dict get $corner $key]
        }
        if {![dict exists $rescap_files $value]} {
            error "corner [dict get $corner name]: unknown $key '$value'"
        }
        set $key [dict get $rescap_files $value]
    }

    set fets [dict get $process_files $process]
    set rescap res_[dict get $rescap_spellings $res]__cap_[dict get $rescap_spellings $cap]
    set files [list parameters_fet_$fets.spice parameters_res_$res.spice parameters_cap_$cap.spice]
    lappend files {*}$models \
        ../corners/$fets.spice \
        ../corners/$fets/specialized_cells.spice \
        ../rescap/$rescap.spice \
        ../rescap/${rescap}__lin.spice

    set lines [list "* corner [dict get $corner name]: $process fets, res $res, cap $cap, kit $kit"]
    set params "mc_mm_switch=[expr {[dict get $options mismatch] ? 1 : 0}]"
    foreach {key value} $switches {
        append params " $key=$value"
    }
    lappend lines ".param $params"
    foreach file $files {
        set path [file normalize [file join $folder $file]]
        if {![file readable $path]} {
            error "kit $kit lacks $file"
        }
        lappend lines ".include \"$path\""
    }
    lappend lines ".option $solver"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]\n
}
