# ----------------------------------------------------------------------------
# idle.tcl  mean supply current at the trimmed code, flag clear
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]

# The current is averaged over 2 ms from 1 ms after the clear. The flag
# load runs from its own logic rail, so the supply current is the macro's
# alone.
set rail  [::brw::bench::setting vdd]
set start [::brw::bench::armed $rail]
set begin [dict get $start end]
set from  [expr {$begin + 1e-3}]
set to    [expr {$from + 2e-3}]
set log [::brw::bench::transient idle [dict get $start supply] [dict get $start clear] $code [list \
    [::brw::bench::tran $to] \
    "let supply = -i(vsupply)" \
    "meas tran iq avg supply from=$from to=$to" \
    "meas tran flag_peak_v max v(flag) from=$begin to=$to"] {v(flag) i(vsupply)}]
if {[::brw::bench::value $log flag_peak_v] > 0.1 * $rail} {
    error "the flag was set after the clear, so no idle current is measured"
}
::brw::bench::figure iq_na [format %.4g [expr {[::brw::bench::value $log iq] * 1e9}]]
