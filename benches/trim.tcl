# ----------------------------------------------------------------------------
# trim.tcl  production trim at 1.45 V, then the trip at that code
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set search [::brw::bench::trimCode]
set code [dict get $search code]
::brw::bench::figure code $code
::brw::bench::figure tie [dict get $search tie]

::brw::bench::figure trip_v [format %.4f [::brw::bench::slowTrip $code]]
