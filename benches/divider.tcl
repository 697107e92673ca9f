# ----------------------------------------------------------------------------
# divider.tcl  falling trip of each trim code, largest and smallest step
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# Each code's trip is its slow falling trip from an armed part. Code 0 ramps
# from 1.45 to 1.0 V, its window moving up where it trips higher, and every
# later code from 50 mV above to 30 mV below the trip of the code before,
# which holds a step of either sign.
set trips {}
for {set code 0} {$code < 32} {incr code} {
    if {$code == 0} {
        set trip [::brw::bench::windowedTrip 0 1.45 1.0]
    } else {
        set previous [lindex $trips end]
        set trip [::brw::bench::windowedTrip $code [format %.4f [expr {$previous + 0.05}]] \
            [format %.4f [expr {$previous - 0.03}]]]
    }
    lappend trips $trip
}

set steps {}
foreach lower [lrange $trips 0 end-1] upper [lrange $trips 1 end] {
    lappend steps [expr {($upper - $lower) * 1e3}]
}
puts "trips (V): [join [lmap trip $trips {format %.4f $trip}] { }]"
::brw::bench::figure step_max_mv [format %.2f [tcl::mathfunc::max {*}$steps]]
::brw::bench::figure step_min_mv [format %.2f [tcl::mathfunc::min {*}$steps]]
::brw::bench::figure code0_trip_v [format %.4f [lindex $trips 0]]
::brw::bench::figure code31_trip_v [format %.4f [lindex $trips end]]
