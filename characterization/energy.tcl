# ----------------------------------------------------------------------------
# energy.tcl  energy per trip and per clear at one corner
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set edge   1e-9
set settle 5e-3

# At 1.45 V, armed with code 0, the code steps to 31 and back to 0, then
# one 5 ms clear. Each event's energy is taken over its own window less the
# leakage of the state that it leaves, the mean power over the window's last
# millisecond. The state before an event leaks differently, up to hundreds
# of pJ over the window at ff_hot and fs, so it is no baseline. The clear's
# window runs 5 ms past the clear's end so that it takes in the release.
set probeRail 1.45
set tripSpan  5e-3
set clearSpan [expr {2 * $settle}]
set start     [::brw::bench::armed $probeRail]
set begin     [dict get $start end]
set tripAt    [expr {$begin + $settle + $tripSpan}]
set tripEnd   [expr {$tripAt + $tripSpan}]
set clearAt   [expr {$tripEnd + $settle + $clearSpan}]
set clearOff  [expr {$clearAt + $edge + 5e-3}]
set clearEnd  [expr {$clearAt + $clearSpan}]
set finish    $clearEnd

set clear [list {*}[dict get $start clear] [stamp $clearAt] 0 [stamp [expr {$clearAt + $edge}]] $probeRail \
    [stamp $clearOff] $probeRail [stamp [expr {$clearOff + $edge}]] 0]
set trimPoints [list 0 0 [stamp $tripAt] 0 [stamp [expr {$tripAt + $edge}]] $probeRail \
    [stamp $tripEnd] $probeRail [stamp [expr {$tripEnd + $edge}]] 0]

# The deck holds code 0, so every bit's source is replaced by the step.
set control {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend control "alter @vtrim$bit\[pwl\] = \[ $trimPoints \]"
}
lappend control \
    [::brw::bench::tran [stamp $finish]] \
    "let power = -v(vdd) * i(vsupply)" \
    "meas tran armed_flag_v find v(flag) at=[stamp $begin]" \
    "meas tran before_trip_flag_v find v(flag) at=[stamp $tripAt]" \
    "meas tran tripped_flag_v find v(flag) at=[stamp $tripEnd]" \
    "meas tran before_clear_flag_v find v(flag) at=[stamp $clearAt]" \
    "meas tran cleared_flag_v find v(flag) at=[stamp $clearEnd]" \
    "meas tran trip_leakage_j integ power from=[stamp [expr {$tripAt - $tripSpan}]] to=[stamp $tripAt]" \
    "meas tran trip_j integ power from=[stamp $tripAt] to=[stamp $tripEnd]" \
    "meas tran clear_leakage_j integ power from=[stamp [expr {$clearAt - $clearSpan}]] to=[stamp $clearAt]" \
    "meas tran clear_j integ power from=[stamp $clearAt] to=[stamp $clearEnd]" \
    "meas tran trip_after_w avg power from=[stamp [expr {$tripEnd - 1e-3}]] to=[stamp $tripEnd]" \
    "meas tran clear_after_w avg power from=[stamp [expr {$clearEnd - 1e-3}]] to=[stamp $clearEnd]"
set log [::brw::bench::transient energy [dict get $start supply] $clear 0 $control \
    {v(flag) v(vdd) i(vsupply)}]

checkArmed $log $probeRail energy
foreach {name high} {before_trip_flag_v 0 tripped_flag_v 1 before_clear_flag_v 1 cleared_flag_v 0} {
    set level [::brw::bench::value $log $name]
    if {$high ? $level < 0.9 * $probeRail : $level > 0.1 * $probeRail} {
        error "energy: $name is $level V, the trip and clear did not happen as planned"
    }
}
foreach {event span} [list trip $tripSpan clear $clearSpan] {
    set total   [::brw::bench::value $log ${event}_j]
    set after   [::brw::bench::value $log ${event}_after_w]
    ::brw::bench::figure ${event}_before_nw [format %.4g [expr {[::brw::bench::value $log ${event}_leakage_j] / $span * 1e9}]]
    ::brw::bench::figure ${event}_after_nw [format %.4g [expr {$after * 1e9}]]
    ::brw::bench::figure ${event}_energy_pj [format %.4g [expr {($total - $after * $span) * 1e12}]]
}
