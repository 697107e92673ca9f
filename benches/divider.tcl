# ----------------------------------------------------------------------------
# divider.tcl  falling trip of each trim code, largest and smallest step
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# Each code's trip is its slow falling trip from a part powered up and
# cleared at 1.8 V, as in use, the rail then falling in 1 us per mV to
# 50 mV above the trip and ramping from there, so that every code is read
# the same time after power-up while the divider settles. A part powered
# up straight to a rail near 1.25 V sets at once after its clear at fs
# (entry 36 of the design-failure notes), which is not how it is used.
# Code 0 is found first on a ramp from 1.45 to 1.0 V, its window moving up
# where it trips higher, then read again 50 mV above that; every later code
# ramps from 50 mV above to 30 mV below the trip of the code before, which
# holds a step of either sign.
proc readTrip {code around} {
    ::brw::bench::windowedTrip $code [format %.4f [expr {$around + 0.05}]] \
        [format %.4f [expr {$around - 0.03}]] 0 1.8
}

set trips [list [readTrip 0 [::brw::bench::windowedTrip 0 1.45 1.0 0 1.8]]]
for {set code 1} {$code < 32} {incr code} {
    lappend trips [readTrip $code [lindex $trips end]]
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
