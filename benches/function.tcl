# ----------------------------------------------------------------------------
# function.tcl  power-up, clear, dip, hold and clear sequence
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

# Times in ms. A clear is 5 ms wide, the budget at the slow corner.
set rail [::brw::bench::setting vdd]
set edge 1e-6
set supply [list 0 0 0.1e-3 $rail 9e-3 $rail [expr {9e-3 + $edge}] 1.25 \
    14e-3 1.25 [expr {14e-3 + $edge}] $rail 30e-3 $rail]
set clear {}
foreach {start stop} {2e-3 7e-3 19e-3 24e-3} {
    lappend clear $start 0 [expr {$start + 1e-9}] $rail $stop $rail [expr {$stop + 1e-9}] 0
}
set clear [list 0 0 {*}$clear]

# check name, time and expected state
set checks {
    powerup   1.9e-3 1
    cleared   9.0e-3 0
    dip      13.9e-3 1
    held     18.9e-3 1
    recleared 26.0e-3 0
}

set control [list "tran 20u 26.1m"]
foreach {name time state} $checks {
    lappend control "meas tran flag_${name}_v find v(flag) at=$time" \
        "meas tran rail_${name}_v find v(vdd) at=$time"
}
set log [::brw::bench::transient function $supply $clear $code $control {v(flag) v(vdd)}]

# ----------------------------------------------------------------------------
# Flag levels
# ----------------------------------------------------------------------------

set errors 0
foreach {name time state} $checks {
    set level [::brw::bench::value $log flag_${name}_v]
    set level_rail [::brw::bench::value $log rail_${name}_v]
    if {$state} {
        set wrong [expr {$level < 0.9 * $level_rail}]
    } else {
        set wrong [expr {$level > 0.1 * $level_rail}]
    }
    incr errors $wrong
    ::brw::bench::figure flag_${name}_v [format %.4f $level]
}
::brw::bench::figure errors $errors
