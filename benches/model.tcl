# ----------------------------------------------------------------------------
# model.tcl  model fit at the corner, trip against transistors
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_model 1.0

set folder [::brw::bench::folder]
set codes  {0 5 10 15 20 25 31}

# Both trips are read on the same slow ramp, armed this far above the fit's
# trip and ending this far below it.
set above 0.30
set below 0.10

# ----------------------------------------------------------------------------
# Fit from the divider and the core alone
# ----------------------------------------------------------------------------

set fit [::brw::model::fit [::brw::bench::setting temp]]
set parameters [dict get $fit parameters]
set card [::brw::model::writeCard $folder/brw_model.spice $parameters]
puts "stage fit: folds at [dict get $fit rails] V, largest residual [format %.3f [expr {[dict get $fit residual] * 1e3}]] mV of sense"
foreach name {vt_n slope_n vt_p slope_p log_ratio bias_ratio current_n speed_rail speed_volt v_drain v_switch current_b1 v_reset} {
    puts [format "  %-10s %.6g" $name [dict get $parameters $name]]
}
puts "drain volts per rail: [lmap volts [dict get $fit drain_volts] {format %.3g $volts}]"
puts "b1 leakage per farad: [lmap leak [dict get $fit leaks] {format %.3g $leak}]"
foreach run [dict get $fit set_times] {
    lassign $run gap foldTime setTime
    puts [format "  set run: gap %.2f mV, fold %.4f ms, flag %.4f ms" [expr {$gap * 1e3}] \
        [expr {$foldTime * 1e3}] [expr {$setTime * 1e3}]]
}

# ----------------------------------------------------------------------------
# Trips at the same codes
# ----------------------------------------------------------------------------

set rows [::brw::model::compare $card [dict get $fit trips] $codes $above $below]
::brw::bench::figure trip_error_mv [format %.2f [::brw::model::report $rows]]
