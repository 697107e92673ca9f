# ----------------------------------------------------------------------------
# steps.tcl  rail steps across the supply range with the flag clear
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]

set settle 3e-3
set step   1e-6
set hold   5e-3

# ----------------------------------------------------------------------------
# Rise and fall
# ----------------------------------------------------------------------------

# Armed and cleared at one end of the range, the rail steps to the other.
foreach {name from to} {rise 1.62 1.98 fall 1.98 1.62} {
    set start  [::brw::bench::armed $from]
    set begin  [expr {[dict get $start end] + $settle}]
    set moved  [expr {$begin + $step}]
    set finish [expr {$moved + $hold}]
    set supply [list {*}[dict get $start supply] $begin $from $moved $to]
    set log [::brw::bench::transient $name $supply [dict get $start clear] $code [list \
        [::brw::bench::tran $finish] \
        "meas tran armed_flag_v find v(flag) at=$begin" \
        "meas tran peak_v max v(flag) from=$begin to=$finish"]]

    # A flag that was set before the step says nothing of the step.
    if {[::brw::bench::value $log armed_flag_v] > 0.1 * $from} {
        puts "steps: the flag was set before the $name step, so no $name figure is printed"
        continue
    }
    ::brw::bench::figure ${name}_flag_peak_v [::brw::bench::value $log peak_v]
}
