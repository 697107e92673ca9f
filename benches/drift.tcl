# ----------------------------------------------------------------------------
# drift.tcl  trip at the row temperature with the 27 C code
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]

::brw::bench::figure trip_v [format %.4f [::brw::bench::slowTrip $code]]
