# ----------------------------------------------------------------------------
# outage.tcl  flag after a total loss of the rail
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]

set rail   [::brw::bench::setting vdd]
set start  [::brw::bench::armed $rail]
set settle 3e-3
set fall   1e-6
set wait   2e-3

# ----------------------------------------------------------------------------
# Outages
# ----------------------------------------------------------------------------

# outage at 0 V and the ramp back, seconds
set cases {
    1e-6   100e-6
    10e-6  100e-6
    100e-6 100e-6
    1e-3   100e-6
    10e-6  1e-6
    10e-6  10e-3
}

# Each outage runs from its own power-up and clear.
set levels {}
foreach {outage ramp} $cases {
    set down [expr {[dict get $start end] + $settle}]
    set off  [expr {$down + $fall}]
    set on   [expr {$off + $outage}]
    set up   [expr {$on + $ramp}]
    set read [expr {$up + $wait}]
    set name outage_[format %.0f [expr {$outage * 1e6}]]us
    if {$ramp != 100e-6} {
        append name _ramp[format %.0f [expr {$ramp * 1e6}]]us
    }
    set supply [list {*}[dict get $start supply] $down $rail $off 0 $on 0 $up $rail]
    set log [::brw::bench::transient $name $supply [dict get $start clear] $code [list \
        [::brw::bench::tran $read] \
        "meas tran armed_flag_v find v(flag) at=$down" \
        "meas tran flag_v find v(flag) at=$read"]]
    if {[::brw::bench::value $log armed_flag_v] > 0.1 * $rail} {
        error "the flag was set before the $name outage"
    }
    set level [::brw::bench::value $log flag_v]
    ::brw::bench::figure ${name}_flag_v $level
    lappend levels $level
}

::brw::bench::figure flag_min_v [tcl::mathfunc::min {*}$levels]
