# =============================================================================
# pkgIndex.tcl   package index of orcalu
# =============================================================================

package ifneeded orcalu 0.1 [list source [file join $dir orcalu.tcl]]
