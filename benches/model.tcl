# ----------------------------------------------------------------------------
# model.tcl  model fit at the corner, trip against transistors
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_model 1.0

set folder [::brw::bench::folder]
set codes  {0 5 10 15 20 25 31}

# Both trips are read on the same slow ramp, armed this far above the fit's
# trip and ending this far below it.
set above 0.06
set below 0.10

# ----------------------------------------------------------------------------
# Fit from the divider and the core alone
# ----------------------------------------------------------------------------

set fit [::brw::model::fit [::brw::bench::setting temp]]
set parameters [dict get $fit parameters]
set card [::brw::model::writeCard $folder/brw_model.spice $parameters]
puts "stage fit: [dict get $fit points] points, largest residual [format %.2f [expr {[dict get $fit residual] * 1e3}]] mV of sense"
foreach name {vt_n slope_n vt_p slope_p log_ratio bias_ratio current_n speed_rail speed_volt v_drain tau_chain} {
    puts [format "  %-10s %.6g" $name [dict get $parameters $name]]
}
puts [format "gate %.1f fF, drain overlap %.2f fF, stage frequency %.3g Hz" [expr {[dict get $fit gate_farads] * 1e15}] \
    [expr {[dict get $fit overlap_farads] * 1e15}] [dict get $fit stage_frequency]]
foreach code $codes {
    puts [format "  code %2d  kick share %.4f  tap time constant %.3g ms" $code \
        [dict get $parameters coupling$code] [expr {[dict get $parameters tau_sense$code] * 1e3}]]
}
puts "set times (ms): [lmap time [dict get $fit set_times] {format %.4f [expr {$time * 1e3}]}]"

# ----------------------------------------------------------------------------
# Trips at the same codes
# ----------------------------------------------------------------------------

proc window {fit code} {
    global above below
    set expected [lindex [dict get $fit trips] $code]
    return [list [expr {$expected - $below}] [expr {$expected + $above}]]
}

::brw::bench::useModel [::brw::model::osdi] $card [::brw::model::header [::brw::bench::setting temp]]
set modelTrips [lmap code $codes {::brw::bench::slowTrip $code [window $fit $code]}]

# A circuit trip outside the window moves the window 300 mV its way, three
# times at most, so that a large disagreement is printed and not lost.
proc circuitTrip {code window} {
    lassign $window floor top
    for {set try 0} {$try < 4} {incr try} {
        if {![catch {::brw::bench::slowTrip $code [list $floor $top]} trip]} {
            return $trip
        }
        if {[string match "*above the window*" $trip]} {
            set top [expr {$top + 0.3}]
        } elseif {[string match "*below the window*" $trip]} {
            set floor [expr {$floor - 0.3}]
        } else {
            error $trip $::errorInfo
        }
    }
    error "code $code did not trip between $floor V and $top V"
}

::brw::bench::useTransistors
set circuitTrips [lmap code $codes {circuitTrip $code [window $fit $code]}]

puts [format "%-6s %-12s %-12s %-12s %s" code fit_v model_v circuit_v error_mv]
set errors {}
foreach code $codes model $modelTrips circuit $circuitTrips {
    set error [expr {($model - $circuit) * 1e3}]
    lappend errors [expr {abs($error)}]
    puts [format "%-6d %-12.4f %-12.4f %-12.4f %+.2f" $code [lindex [dict get $fit trips] $code] $model $circuit $error]
}
::brw::bench::figure trip_error_mv [format %.2f [tcl::mathfunc::max {*}$errors]]
