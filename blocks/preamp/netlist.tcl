# =============================================================================
# netlist.tcl   schematic of the charge preamplifier
# =============================================================================

namespace eval preamp {
    variable pins {vdd vss in out pd g0 g1 g2 g3 g4 g5}
    variable bits 6
    variable input_units 16
}

proc preamp::add {var sizes name device nodes {fingers ""}} {
    upvar $var lines
    lappend lines {*}[orcalu::netlist::instance $name \
        [orcalu::sizes::device $sizes $device] $nodes $fingers]
}

proc preamp::instances {sizes} {
    variable bits
    variable input_units
    set lines {}

    # ---------------------------------------------------------------------
    # Bias core
    # ---------------------------------------------------------------------
    add lines $sizes cref   core_ref   {y x vss vss}
    add lines $sizes cfol   core_fol   {pc y cs vss}
    add lines $sizes csw    core_sw    {cs pdb x vss}
    add lines $sizes cpa    core_pmos  {y pc vdd vdd}
    add lines $sizes cpb    core_pmos  {pc pc vdd vdd}
    add lines $sizes rref   core_res   {x vss vss}
    add lines $sizes cy     core_cap   {y vss}
    add lines $sizes ccs    cs_cap     {cs vss}

    # bias lines
    add lines $sizes nbf    nb_feed    {nb pc vdd vdd}
    add lines $sizes nbd    nb_diode   {nb nb vss vss}
    add lines $sizes pbf    pb_feed    {pb nb vss vss}
    add lines $sizes pbd    pb_diode   {pb pb vdd vdd}
    add lines $sizes cnb    nb_cap     {nb vss}

    # start-up: a switch from vdd and a long pull-up whose gate stays at
    # vss, so pd's edges reach su only through the switch's small channel
    add lines $sizes sup    su_switch  {sut pd vdd vdd}
    add lines $sizes sul    su_pull    {su vss sut vdd}
    add lines $sizes suk    su_kill    {su y vss vss}
    add lines $sizes suc    clamp_late {su pdd vss vss}
    add lines $sizes sus    su_start   {pc su vss vss}

    # power-down clamps
    add lines $sizes pdpc   sw_min_p   {pc pdb vdd vdd}
    add lines $sizes pdpb   sw_min_p   {pb pdb vdd vdd}
    add lines $sizes pdx    sw_min_n   {x pd vss vss}
    add lines $sizes pdy    sw_min_n   {y pd vss vss}
    add lines $sizes pdnb   clamp_late {nb pdd vss vss}
    add lines $sizes pdvg   sw_min_n   {vg1 pdd vss vss}
    add lines $sizes pdpg   sw_min_p   {pg pdb vdd vdd}
    add lines $sizes pdip   logic_p    {pdb pd vdd vdd}
    add lines $sizes pdin   logic_n    {pdb pd vss vss}
    add lines $sizes pddp   sw_min_p   {pdd pdb vdd vdd}
    add lines $sizes pddn   pd_delay   {pdd pdb vss vss}

    # ---------------------------------------------------------------------
    # Input stage
    # ---------------------------------------------------------------------
    add lines $sizes m1     m1         {nd vg1 in vss}
    add lines $sizes mb1    mb1        {in nb vss vss}
    add lines $sizes m2     m2         {vg1 in vss vss}
    add lines $sizes mp2    mp2        {vg1 pb vdd vdd}
    add lines $sizes mpd    mpd        {rcx pd vdd vdd}
    add lines $sizes rc     rc         {rcx vg1 vss}

    # ---------------------------------------------------------------------
    # Mirror input
    # ---------------------------------------------------------------------
    add lines $sizes mf     mf         {vdd nd pg pg}
    add lines $sizes mfs    mfs        {pg nb vss vss}
    add lines $sizes cnd    cnd        {nd vdd}
    add lines $sizes mbl    mbl        {nd pb vdd vdd}
    for {set unit 0} {$unit < $input_units} {incr unit} {
        add lines $sizes md$unit unit  {nd pg vdd vdd}
    }

    # ---------------------------------------------------------------------
    # Binary output groups, switches and logic
    # ---------------------------------------------------------------------
    set switch_fingers [dict get [orcalu::sizes::device $sizes switch_n] nf]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set units [expr {1 << $bit}]
        for {set unit 0} {$unit < $units} {incr unit} {
            add lines $sizes mg${bit}_$unit unit [list out gl$bit vdd vdd]
        }
        set fingers [expr {$units * $switch_fingers}]
        add lines $sizes swn$bit switch_n  [list pg en$bit gl$bit vss] $fingers
        add lines $sizes swp$bit switch_p  [list pg enb$bit gl$bit vdd] $fingers
        add lines $sizes pu$bit  sw_min_p  [list gl$bit en$bit vdd vdd]
        add lines $sizes nap$bit logic_p   [list enb$bit g$bit vdd vdd]
        add lines $sizes nbp$bit logic_p   [list enb$bit pdb vdd vdd]
        # pdb's device sits at the top of the code NAND: below a code
        # device that is off, ns would take the channel charge of pdb's
        # falling edge and stay below vss through the sleep
        add lines $sizes nbn$bit logic_n   [list enb$bit pdb ns$bit vss]
        add lines $sizes nan$bit logic_n   [list ns$bit g$bit vss vss]
        add lines $sizes ivp$bit logic_p   [list en$bit enb$bit vdd vdd]
        add lines $sizes ivn$bit logic_n   [list en$bit enb$bit vss vss]
    }
    return $lines
}

proc preamp::schematic {sizes} {
    variable pins
    return [orcalu::netlist::subckt preamp $pins [instances $sizes]]
}
