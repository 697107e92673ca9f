# ----------------------------------------------------------------------------
# trim.tcl  production trim at 1.45 V, reads again, trip at the code
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set rereads 3

set search [::brw::bench::trimCode $rereads]
set code [dict get $search code]
::brw::bench::figure code $code
::brw::bench::figure tie [dict get $search tie]

# ----------------------------------------------------------------------------
# Reads again
# ----------------------------------------------------------------------------

# The found code must read set and the one below clear every time.
set disagreements 0
foreach {upper lower} [dict get $search reads] {
    incr disagreements [expr {!$upper}]
    incr disagreements [expr {$lower}]
}
puts "reads of codes $code and [expr {$code - 1}] in turn: [dict get $search reads]"
::brw::bench::figure reads_disagree $disagreements

::brw::bench::figure trip_v [format %.4f [::brw::bench::slowTrip $code]]
