# ----------------------------------------------------------------------------
# pkgIndex.tcl  package index of the simulation library
# ----------------------------------------------------------------------------

package ifneeded brw_bench 1.0 [list source [file join $dir bench.tcl]]
