# ----------------------------------------------------------------------------
# events.tcl  dip, low rail and recovery after a 27 C trim
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]

set rail  [::brw::bench::setting vdd]
set start [::brw::bench::armed $rail]
set clear [dict get $start clear]
set begin [dict get $start end]
set step  1e-6
set hold  5e-3

# ----------------------------------------------------------------------------
# Low rail
# ----------------------------------------------------------------------------

# 5 ms at 1.62 V right after the clear
set low    [expr {$begin + $step}]
set finish [expr {$low + $hold}]
set supply [list {*}[dict get $start supply] $begin $rail $low 1.62]
set log [::brw::bench::transient lowrail $supply $clear $code [list \
    [::brw::bench::tran $finish] \
    "meas tran armed_flag_v find v(flag) at=$begin" \
    "meas tran lowrail_flag_peak_v max v(flag) from=$begin to=$finish"]]
if {[::brw::bench::value $log armed_flag_v] > 0.1 * $rail} {
    error "the flag was set at the end of the clear"
}
::brw::bench::figure lowrail_flag_peak_v [::brw::bench::value $log lowrail_flag_peak_v]

# ----------------------------------------------------------------------------
# Dip and recovery
# ----------------------------------------------------------------------------

# A step to 1.25 V right after the clear, held 10 ms, then 5 ms back at the
# rail.
set dip     [expr {$begin + $step}]
set rise    [expr {$dip + 10e-3}]
set back    [expr {$rise + $step}]
set finish  [expr {$back + $hold}]
set supply [list {*}[dict get $start supply] $begin $rail $dip 1.25 $rise 1.25 $back $rail]
set log [::brw::bench::transient dip $supply $clear $code [list \
    [::brw::bench::tran $finish] \
    "meas tran armed_flag_v find v(flag) at=$begin" \
    "let half = v(vdd) / 2" \
    "meas tran set_time when v(flag)=half rise=1 from=$begin to=$rise" \
    "meas tran recover_flag_min_v min v(flag) from=$back to=$finish"] {v(flag) v(vdd)}]
if {[::brw::bench::value $log armed_flag_v] > 0.1 * $rail} {
    error "the flag was set at the end of the clear"
}

# A dip that sets nothing within 10 ms prints no figure, so the row fails.
set setTime [::brw::bench::valueOrNone $log set_time]
if {$setTime eq {}} {
    puts "events: the flag did not set within 10 ms of the dip"
} else {
    ::brw::bench::figure dip_set_ms [format %.4f [expr {($setTime - $begin) * 1e3}]]
    ::brw::bench::figure recover_flag_min_v [::brw::bench::value $log recover_flag_min_v]
}
