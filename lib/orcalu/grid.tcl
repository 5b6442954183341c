# =============================================================================
# grid.tcl   sweep grid of the device and passive tables
# =============================================================================

# A denser or wider grid is set here, and `make` rebuilds the tables when
# this file changes.  Voltage sweeps are start, stop and step in volts,
# lengths and widths in um.
#
# The drain is stepped by 50 mV up to 0.6 V and by 0.1 V above, where the
# curves are smooth.  A 50 mV gate step above 1 V left the pfet's drain
# current at ss_cold 3 % off a direct operating point, so the gate keeps
# 25 mV throughout.  The reference is the plain grid that `make
# bench-tables` times against.
#
# The body is stepped by 0.15 V.  With 0.3 V steps the drain current read
# between two body voltages was up to 2.5 % off a direct operating point in
# moderate inversion.
#
# The kit's fet models are binned in length, and the drain current steps
# at the bin edges, by up to 55 % at 0.18 um, 20 % at 0.25 um and 3 % at
# 0.5 um.  Each of these edges is held with the drawn length 5 nm below
# it, so no interpolation spans a step.  The other lengths come from the
# length study in section 5.1 of Device tables and lookup of Orcalu and are
# densest below 0.3 um, where the threshold moves fastest with length.  A
# length off the 5 nm grid between such a pair (0.179 um) is read across
# the step.
namespace eval orcalu::grid {
    variable settings {
        devices          {nfet_01v8 pfet_01v8}
        finger_width     2
        lengths          {0.15 0.155 0.16 0.165 0.175 0.18 0.185 0.19 0.195 0.2 0.205
                          0.215 0.225 0.24 0.245 0.25 0.265 0.285 0.315 0.355 0.405
                          0.475 0.495 0.5 0.515 0.55 0.635 0.79 1 1.35 2 3 4}
        vgs              {0 1.8 0.025}
        vds              {{0.05 0.6 0.05} {0.7 1.8 0.1}}
        vsb              {0 0.15 0.3 0.45 0.6 0.75 0.9}
        resistor_widths  {0.35 0.69 1.41 2.85 5.73}
        resistor_lengths {5 25}
        capacitor_sides  {{10 10} {20 20} {10 30}}
        reference        {vgs {0 1.8 0.025} vds {0.05 1.8 0.05}}
    }
}
