# ----------------------------------------------------------------------------
# pkgIndex.tcl  package index of the model's block runs and fit
# ----------------------------------------------------------------------------

package ifneeded brw_fit 1.0 [list source [file join $dir fit.tcl]]
package ifneeded brw_model 1.0 [list source [file join $dir model.tcl]]
