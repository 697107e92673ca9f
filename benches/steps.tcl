# ----------------------------------------------------------------------------
# steps.tcl  rail steps in the supply range, clear after a long trip
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]

set settle 3e-3
set step   1e-6
set pause  100e-6
set hold   5e-3
set low    1.62
set high   1.98

# ----------------------------------------------------------------------------
# Rise, fall and a fall with its rise
# ----------------------------------------------------------------------------

# Armed and cleared at one end of the range, the rail steps to the other,
# and in the pair it steps back 100 us later.
foreach {name from to back} [list rise $low $high {} fall $high $low {} pair $high $low $high] {
    set start  [::brw::bench::armed $from]
    set begin  [expr {[dict get $start end] + $settle}]
    set moved  [expr {$begin + $step}]
    set supply [list {*}[dict get $start supply] $begin $from $moved $to]
    if {$back ne {}} {
        set turn  [expr {$moved + $pause}]
        set moved [expr {$turn + $step}]
        lappend supply $turn $to $moved $back
    }
    set finish [expr {$moved + $hold}]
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

# ----------------------------------------------------------------------------
# Clear after a long trip
# ----------------------------------------------------------------------------

# The power-up ramp to 1.62 V leaves the part latched; 1 s later a 5 ms
# clear must leave it armed, with sense settled on the latched state.
set latched 1.0
set width   5e-3
set edge    1e-9
set ramp    100e-6
set clearOn  [expr {$ramp + $latched}]
set clearOff [expr {$clearOn + $edge + $width}]
set released [expr {$clearOff + $edge}]
set finish   [expr {$released + $hold}]
set supply [list 0 0 $ramp $low]
set clear  [list 0 0 $clearOn 0 [expr {$clearOn + $edge}] $low $clearOff $low $released 0]
# The latched second is quiet, so its steps may reach 1 ms; the clear's
# edges carry breakpoints.
set log [::brw::bench::transient long_trip $supply $clear $code [list \
    [::brw::bench::tran $finish 1e-3] \
    "meas tran latched_flag_v find v(flag) at=$clearOn" \
    "meas tran peak_v max v(flag) from=$released to=$finish"]]
if {[::brw::bench::value $log latched_flag_v] < 0.9 * $low} {
    error "the flag was not set 1 s after the power-up ramp"
}
::brw::bench::figure long_trip_flag_peak_v [::brw::bench::value $log peak_v]
