# ----------------------------------------------------------------------------
# fit.test  model fit: balance, trip, speed and block tables
# ----------------------------------------------------------------------------

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set testDirectory [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $testDirectory]
package require brw_fit 1.0

proc case {name} {
    global testDirectory
    return [file join $testDirectory cases $name]
}

set ut 0.025
set stage {vt_n 0.30 slope_n 1.20 vt_p 0.80 slope_p 1.50 log_ratio 0.70}

# ----------------------------------------------------------------------------
# Balance and trip
# ----------------------------------------------------------------------------

# Deep in weak inversion both currents are exponential, so the balance is
# vt_n + (slope_n / slope_p) (vsg - vt_p) + slope_n ut log_ratio. A factor
# of two on either slope or a swapped sign of the ratio misses by tens of mV.
test balance-weak-inversion {balance against its weak-inversion limit} -body {
    set vsg 0.40
    set expected [expr {0.30 + 1.2 / 1.5 * (0.40 - 0.80) + 1.2 * $ut * 0.70}]
    expr {abs([::brw::fit::balance $stage $vsg $ut] - $expected) < 1e-4}
} -result 1

test balance-rises-with-drive {a stronger load needs more sense} -body {
    expr {[::brw::fit::balance $stage 0.9 $ut] > [::brw::fit::balance $stage 0.7 $ut]}
} -result 1

# With ratio 0.2 and bias at half the rail, the trip solves
# 0.2 V = balance(0.5 V); deep in weak inversion that is
# V = (0.80 - 0.8 * 1.45 + 0.021) / (0.2 - 0.4) = 1.695 V.
test trip-known-answer {trip in weak inversion by hand} -body {
    set weak {vt_n 0.80 slope_n 1.20 vt_p 1.45 slope_p 1.50 log_ratio 0.70}
    set expected [expr {(0.80 - 1.2 / 1.5 * 1.45 + 1.2 * $ut * 0.70) / (0.2 - 0.5 * 1.2 / 1.5)}]
    set trip [::brw::fit::trip $weak 0.2 0.5 0.0 $ut]
    list [expr {abs($trip - $expected) < 2e-3}] [expr {abs([::brw::fit::margin $weak 0.2 0.5 0.0 $ut $trip]) < 1e-9}]
} -result {1 1}

test trip-offset-lowers-trip {an offset that lowers sense lowers the trip} -body {
    expr {[::brw::fit::trip $stage 0.15 0.5 0.01 $ut] < [::brw::fit::trip $stage 0.15 0.5 0.0 $ut]}
} -result 1

test trip-outside-range {no trip in the range is an error} -body {
    ::brw::fit::trip $stage 0.9 0.5 0.0 $ut
} -returnCodes error -match glob -result {no trip between*}

# ----------------------------------------------------------------------------
# Stage fit
# ----------------------------------------------------------------------------

test stage-fit-known-answer {the fit returns the balance that made the points} -body {
    set points {}
    foreach rail {1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0} {
        set vsg [expr {0.5 * $rail}]
        lappend points [list $vsg [::brw::fit::balance $stage $vsg $ut]]
    }
    set fitted [::brw::fit::stage $points $ut]
    list [expr {[::brw::fit::stageError $fitted $points $ut] < 0.2e-3}] \
        [expr {abs([::brw::fit::trip $fitted 0.15 0.5 0.0 $ut] - [::brw::fit::trip $stage 0.15 0.5 0.0 $ut]) < 2e-3}]
} -result {1 1}

test stage-fit-too-few-points {five points are refused} -body {
    ::brw::fit::stage {{0.6 0.1} {0.65 0.12} {0.7 0.14} {0.75 0.16} {0.8 0.18}} $ut
} -returnCodes error -match glob -result {*at least six points*}

# ----------------------------------------------------------------------------
# Speed
# ----------------------------------------------------------------------------

# Set times made from a known current scale and delay come back out.
test speed-known-answer {current per farad and chain delay} -body {
    set vsg 0.70
    set level [::brw::fit::balance $stage $vsg $ut]
    set swing 0.75
    set scale 2e4
    set delay 5e-6
    set times {}
    foreach overdrive {0.02 0.06} {
        set drive [::brw::fit::softplus [expr {($level + $overdrive - 0.30) / (2.0 * 1.2 * $ut)}]]
        set rest  [::brw::fit::softplus [expr {($level - 0.30) / (2.0 * 1.2 * $ut)}]]
        lappend times [expr {$swing / ($scale * ($drive ** 2 - $rest ** 2)) + $delay}]
    }
    lassign [::brw::fit::speed $stage $vsg $ut $swing {0.02 0.06} $times] fittedScale fittedDelay
    list [expr {abs($fittedScale / $scale - 1.0) < 1e-6}] [expr {abs($fittedDelay - $delay) < 1e-9}]
} -result {1 1}

test speed-times-in-wrong-order {a larger overdrive that sets later is refused} -body {
    ::brw::fit::speed $stage 0.7 $ut 0.75 {0.02 0.06} {1e-4 2e-4}
} -returnCodes error -match glob -result {set times*}

# ----------------------------------------------------------------------------
# Block tables
# ----------------------------------------------------------------------------

test rows-known-answer {a divider sweep as ngspice wrote it} -body {
    set rows [::brw::fit::readRows [case divider_sweep.dat] 4]
    list [llength $rows] [lindex $rows 2 0] [lindex $rows 0 3]
} -result {3 1.90000000e+00 9.94862948e-01}

test rows-not-a-number {a nan in the table is refused} -body {
    ::brw::fit::readRows [case divider_sweep_nan.dat] 4
} -returnCodes error -match glob -result {*line 2: "nan" is not a number}

test rows-short-row {a row with a field missing is refused} -body {
    ::brw::fit::readRows [case divider_sweep_short_row.dat] 4
} -returnCodes error -match glob -result {*line 2: 3 fields, expected 4}

test rows-empty {an empty table is refused} -body {
    ::brw::fit::readRows [case divider_sweep_empty.dat] 4
} -returnCodes error -match glob -result {*holds no rows}

test interpolate-known-answer {halfway between two rows} -body {
    ::brw::fit::interpolate {{2.0 0.10} {1.9 0.12}} 1.95
} -result 0.11

test interpolate-outside {a rail outside the table is refused} -body {
    ::brw::fit::interpolate {{2.0 0.10} {1.9 0.12}} 2.05
} -returnCodes error -match glob -result {*outside the table*}


# ----------------------------------------------------------------------------
# Gate charge
# ----------------------------------------------------------------------------

# I = jw (Ca vg - Cgd vd) built from known capacitances and a drain that
# answers with a gain of 40 at -120 degrees.
proc gateCurrent {omega total overlap gate drain} {
    lassign $gate a b
    lassign $drain x y
    set chargeRe [expr {$total * $a - $overlap * $x}]
    set chargeIm [expr {$total * $b - $overlap * $y}]
    return [list [expr {-$omega * $chargeIm}] [expr {$omega * $chargeRe}]]
}

test gate-charge-known-answer {total and overlap capacitance come back} -body {
    set omega [expr {2.0 * acos(-1.0) * 100}]
    set gate {1.0 0.001}
    set angle [expr {-120.0 / 180.0 * acos(-1.0)}]
    set drain [list [expr {40.0 * cos($angle)}] [expr {40.0 * sin($angle)}]]
    lassign [::brw::fit::gateCharge $omega [gateCurrent $omega 450e-15 12e-15 $gate $drain] $gate $drain] total overlap
    list [expr {abs($total / 450e-15 - 1.0) < 1e-9}] [expr {abs($overlap / 12e-15 - 1.0) < 1e-9}]
} -result {1 1}

test gate-charge-silent-drain {a drain that does not move is refused} -body {
    ::brw::fit::gateCharge 628.3 {0.0 2.8e-10} {1.0 0.0} {0.0 0.0}
} -returnCodes error -match glob -result {*cannot be told apart*}

test gate-charge-negative {a current of the wrong sign is refused} -body {
    set omega 628.3
    set gate {1.0 0.0}
    set drain {0.0 -40.0}
    ::brw::fit::gateCharge $omega [gateCurrent $omega -450e-15 12e-15 $gate $drain] $gate $drain
} -returnCodes error -match glob -result {gate charge gives*}


# ----------------------------------------------------------------------------
# Stage gain
# ----------------------------------------------------------------------------

# In weak inversion the nfet's current falls by exp(step / (slope_n ut)),
# so a 5 mV step for a 0.45 V rise of n0 gives Vd = 0.9 slope_n ut / 5 mV.
test drain-volts-known-answer {drain volts from a sense step in weak inversion} -body {
    set weak {vt_n 0.80 slope_n 1.20 vt_p 1.45 slope_p 1.50 log_ratio 0.70}
    set volts [::brw::fit::drainVolts $weak $ut 0.30 0.295 0.45]
    expr {abs($volts - 0.9 * 1.2 * $ut / 0.005) < 1e-3}
} -result 1

test drain-volts-wrong-order {a lower level above the balance is refused} -body {
    ::brw::fit::drainVolts $stage $ut 0.30 0.305 0.45
} -returnCodes error -match glob -result {*no finite gain}

cleanupTests
