# ----------------------------------------------------------------------------
# model_quick.tcl  fitted DC trip against transistors at two codes
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_model 1.0

set folder [::brw::bench::folder]

# Codes 3 and 28 read 24 and 7 with the trim bus reversed, the largest
# moves that a bus slip can make. The stage is fitted on the rails that span
# the two codes' trips.
set codes {3 28}
set above 0.30
set below 0.10

# ----------------------------------------------------------------------------
# Stage fit from the divider and the core alone
# ----------------------------------------------------------------------------

set fit [::brw::model::stageFit [::brw::bench::setting temp] $::brw::model::coreRails $codes]
set parameters [dict get $fit parameters]
::brw::model::writeCard $folder/brw_model.spice $parameters
puts "stage fit: folds at [dict get $fit rails] V, largest residual [format %.3f [expr {[dict get $fit residual] * 1e3}]] mV of sense"
foreach name {vt_n slope_n vt_p slope_p log_ratio bias_ratio v_switch} {
    puts [format "  %-10s %.6g" $name [dict get $parameters $name]]
}

# ----------------------------------------------------------------------------
# Model's DC trip against the circuit's slow trip
# ----------------------------------------------------------------------------

# The model's trip is the rail at which the fitted divider ratio of the
# code reaches the fitted fold, so no speed of the model enters. The
# circuit's slow trip lies below its DC fold, by 1 to 3 mV at tt and 9 to
# 15 mV at ss_cold (standalone runs of this bench), as entry 25 of the
# design-failure notes explains.
set rows [::brw::model::compareFold [dict get $fit trips] $codes $above $below]
puts [format "%-6s %-12s %-12s %s" code model_dc_v circuit_v error_mv]
set errors {}
foreach row $rows {
    lassign $row code model circuit error
    lappend errors [expr {abs($error)}]
    puts [format "%-6d %-12.4f %-12.4f %+.2f" $code $model $circuit $error]
}
::brw::bench::figure trip_error_mv [format %.2f [tcl::mathfunc::max {*}$errors]]
