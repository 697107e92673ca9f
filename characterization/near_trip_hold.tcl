# ----------------------------------------------------------------------------
# near_trip_hold.tcl  held transients against the near-trip DC sweep
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set code [::brw::bench::trimmedCode]
set slow [::brw::bench::slowTrip $code]
::brw::bench::figure slow_trip_v [format %.4f $slow]

# rails above the slow trip, V, and the hold that the current is read over;
# the DC fold lies up to 20 mV above the slow trip (fs), and a held rail
# below it would trip, given seconds
set aboves {0.025 0.040}
set fall   1.0
set hold   0.2
set tail   0.05

# Armed at 1.8 V, the rail falls at 1 V/s to its level and holds 200 ms;
# the supply current is averaged over the hold's last 50 ms. The same
# rail's current from the DC sweep of the armed macro, opened 50 mV above
# it, is printed beside it.
foreach above $aboves {
    set level  [expr {$slow + $above}]
    set start  [::brw::bench::armed 1.8]
    set begin  [dict get $start end]
    set down   [expr {$begin + (1.8 - $level) / $fall}]
    set finish [expr {$down + $hold}]
    set name   hold_[format %.0f [expr {$above * 1e3}]]mv
    set supply [list {*}[dict get $start supply] [stamp $begin] 1.8 [stamp $down] [format %.6f $level]]
    set log [::brw::bench::transient $name $supply [dict get $start clear] $code [list \
        [::brw::bench::tran [stamp $finish] 1e-3] \
        "let supply = -i(vsupply)" \
        "meas tran held_current avg supply from=[stamp [expr {$finish - $tail}]] to=[stamp $finish]" \
        "meas tran flag_peak_v max v(flag) from=[stamp $begin] to=[stamp $finish]" \
        "meas tran n0_v find v(xmacro.xcore.n0) at=[stamp $finish]"] {v(flag) i(vsupply) v(xmacro.xcore.n0)}]
    if {[::brw::bench::value $log flag_peak_v] > 0.1 * $level} {
        error "the flag set during the $name hold"
    }
    # a fresh DC solution can open on the latched state (sim/bench.tcl,
    # armedFold), so the sweep is the fold search's, which opens again
    lassign [::brw::bench::armedFold dc_$name $code [format %.6f [expr {$level + 0.050}]] \
        [format %.6f $level] 5e-3 1e-3] fold rows
    if {$fold ne "low" || abs([lindex $rows end 0] - $level) > 1e-6} {
        error "the armed DC sweep did not reach [format %.4f $level] V (fold $fold)"
    }
    set held [::brw::bench::value $log held_current]
    set swept [lindex $rows end 1]
    set tag [format %.0f [expr {$above * 1e3}]]mv
    ::brw::bench::figure held_${tag}_na [format %.4g [expr {$held * 1e9}]]
    ::brw::bench::figure swept_${tag}_na [format %.4g [expr {$swept * 1e9}]]
    ::brw::bench::figure held_${tag}_n0_v [format %.4f [::brw::bench::value $log n0_v]]
}
