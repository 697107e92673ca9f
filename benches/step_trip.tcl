# ----------------------------------------------------------------------------
# step_trip.tcl  falling trip after a step against the slow ramp
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]

set slow [::brw::bench::slowTrip $code]
::brw::bench::figure slow_trip_v [format %.4f $slow]

set step [::brw::bench::stepTrip $code]
::brw::bench::figure step_trip_v [format %.4f $step]

::brw::bench::figure difference_mv [format %.2f [expr {abs($step - $slow) * 1e3}]]
