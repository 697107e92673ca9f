# ----------------------------------------------------------------------------
# near_trip.tcl  supply current of the armed macro just above its trip
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]
set slow [::brw::bench::slowTrip $code]
::brw::bench::figure slow_trip_v [format %.4f $slow]

# window above the slow trip, V
set far     0.200
set near    0.050
set closest 0.001

# ----------------------------------------------------------------------------
# Armed sweep
# ----------------------------------------------------------------------------

# 1 mV steps down to 50 mV above the trip, then 0.2 mV steps to the fold,
# which is found to 0.02 mV. Clear stays low, so the first stage's feedback
# acts as in use.
set top    [format %.6f [expr {$slow + $far}]]
set middle [format %.6f [expr {$slow + $near}]]
lassign [::brw::bench::armedFold far $code $top $middle 1e-3 0.1e-3] fold rows
if {$fold ne "low"} {
    error "the macro latched in DC between [expr {$far * 1e3}] and [expr {$near * 1e3}] mV above its slow trip"
}
lassign [::brw::bench::armedFold near $code $middle [format %.6f [expr {$slow - 0.010}]] 0.2e-3 0.02e-3] fold foldRows
switch -exact -- $fold {
    high {
        error "the macro latched in DC [expr {$near * 1e3}] mV above its slow trip"
    }
    low {
        error "the macro stayed armed in DC 10 mV below its slow trip"
    }
}
set rows [concat $rows $foldRows]

# A fold far above the slow trip is a sweep that lost the armed solution,
# since a slow ramp stays armed down to the trip, and its window would miss
# the points that matter.
if {$fold - $slow > 0.020} {
    error "the DC sweep lost the armed solution [format %.1f [expr {($fold - $slow) * 1e3}]] mV above the slow trip"
}

# ----------------------------------------------------------------------------
# Current above the trip
# ----------------------------------------------------------------------------

# The current 200 mV above the trip is the same part's leakage, which grows
# with the rail, so the excess can be negative where the stage adds nothing.
set base [lindex $rows 0 1]
set peak {}
set lowestShare 1.0
set points 0
foreach row $rows {
    lassign $row rail current n0 vlatch
    set above [expr {$rail - $slow}]
    if {$above < $closest || $above > $near} {
        continue
    }
    incr points
    if {$peak eq {} || $current > $peak} {
        set peak $current
    }
    set lowestShare [expr {min($lowestShare, $n0 / $vlatch)}]
}
if {$points == 0} {
    error "no armed DC point lies 1 to 50 mV above the slow trip, the fold is at $fold V"
}
puts "armed points 1 to 50 mV above the trip: $points, DC fold at [format %.5f $fold] V"
::brw::bench::figure base_na [format %.4g [expr {$base * 1e9}]]
::brw::bench::figure peak_na [format %.4g [expr {$peak * 1e9}]]
::brw::bench::figure excess_na [format %.4g [expr {($peak - $base) * 1e9}]]
::brw::bench::figure fold_above_trip_mv [format %.3f [expr {($fold - $slow) * 1e3}]]
::brw::bench::figure lowest_n0_share [format %.4f $lowestShare]
