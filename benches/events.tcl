# ----------------------------------------------------------------------------
# events.tcl  dip, low rail and recovery after a 27 C trim
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] trim]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]

set rail    [::brw::bench::setting vdd]
set release 100e-6
set clear   [list 0 $rail $release $rail [expr {$release + 1e-9}] 0]

# ----------------------------------------------------------------------------
# Low rail
# ----------------------------------------------------------------------------

# 2 ms armed at the rail, then 5 ms at 1.62 V
set step 2.1e-3
set supply [list 0 $rail $step $rail [expr {$step + 1e-6}] 1.62 12e-3 1.62]
set log [::brw::bench::transient lowrail $supply $clear $code {
    "tran 10u 7.1m"
    "meas tran armed_flag_v find v(flag) at=2.1m"
    "meas tran lowrail_flag_peak_v max v(flag) from=2.101m to=7.1m"
}]
if {[::brw::bench::value $log armed_flag_v] > 0.1 * $rail} {
    error "the flag was set before the rail fell to 1.62 V"
}
::brw::bench::figure lowrail_flag_peak_v [::brw::bench::value $log lowrail_flag_peak_v]

# ----------------------------------------------------------------------------
# Dip and recovery
# ----------------------------------------------------------------------------

# 2 ms armed, a step to 1.25 V held 10 ms, then back to the rail for 5 ms
set fall 2.1e-3
set rise 12.1e-3
set supply [list 0 $rail $fall $rail [expr {$fall + 1e-6}] 1.25 $rise 1.25 [expr {$rise + 1e-6}] $rail 20e-3 $rail]
set log [::brw::bench::transient dip $supply $clear $code [list \
    "tran 10u 17.1m" \
    "meas tran armed_flag_v find v(flag) at=2.1m" \
    "meas tran set_time when v(flag)=[expr {$rail / 2.0}] rise=1 from=2.1m to=12.1m" \
    "meas tran recover_flag_min_v min v(flag) from=12.101m to=17.1m"]]
if {[::brw::bench::value $log armed_flag_v] > 0.1 * $rail} {
    error "the flag was set before the dip"
}

# A dip that sets nothing within 10 ms prints no figure, so the row fails.
set setTime [::brw::bench::valueOrNone $log set_time]
if {$setTime eq {}} {
    puts "events: the flag did not set within 10 ms of the dip"
} else {
    ::brw::bench::figure dip_set_ms [format %.4f [expr {($setTime - $fall) * 1e3}]]
    ::brw::bench::figure recover_flag_min_v [::brw::bench::value $log recover_flag_min_v]
}
