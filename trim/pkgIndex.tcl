# ----------------------------------------------------------------------------
# pkgIndex.tcl  package index of the production trim
# ----------------------------------------------------------------------------

package ifneeded brw_trim 1.0 [list source [file join $dir trim.tcl]]
