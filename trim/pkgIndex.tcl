# ----------------------------------------------------------------------------
# pkgIndex.tcl  package index for the trim and bench code
# ----------------------------------------------------------------------------

package ifneeded brw_trim 1.0 [list source [file join $dir trim.tcl]]
package ifneeded brw_bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded brw_fit 1.0 [list source [file join $dir fit.tcl]]
package ifneeded brw_model 1.0 [list source [file join $dir model.tcl]]
