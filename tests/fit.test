# ----------------------------------------------------------------------------
# fit.test  model fit: balance, trip, speed, fold and block tables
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

# Two points off the balance by 1 mV and 2 mV cost 5e-6 V^2 inside the
# bounds; a slope of 2.5 lies outside and costs the ceiling.
test stage-cost-known-answer {sum of squared misses inside the bounds} -body {
    set vector {0.30 1.20 0.80 1.50 0.70}
    set points [list [list 0.6 [expr {[::brw::fit::balance $stage 0.6 $ut] + 1e-3}]] \
        [list 0.7 [expr {[::brw::fit::balance $stage 0.7 $ut] - 2e-3}]]]
    expr {abs([::brw::fit::stageCost $vector $points $ut] / 5e-6 - 1.0) < 1e-9}
} -result 1

test stage-cost-out-of-bounds {a stage outside the bounds costs the ceiling} -body {
    list [::brw::fit::stageCost {0.30 2.50 0.80 1.50 0.70} {{0.6 0.1}} $ut] \
        [::brw::fit::stageCost {0.30 1.20 0.80 1.50 -18.0} {{0.6 0.1}} $ut] \
        [::brw::fit::stageCost {1.57 1.20 0.80 1.50 0.70} {{0.6 0.1}} $ut]
} -result {1e9 1e9 1e9}

test stage-cost-garbled {a parameter that is no number is refused} -body {
    ::brw::fit::stageCost {0.30 1.2x 0.80 1.50 0.70} {{0.6 0.1}} $ut
} -returnCodes error -result {slope_n "1.2x" is not a number}

test stage-fit-too-few-points {five points are refused} -body {
    ::brw::fit::stage {{0.6 0.1} {0.65 0.12} {0.7 0.14} {0.75 0.16} {0.8 0.18}} $ut
} -returnCodes error -match glob -result {*at least six points*}

# Trips of 1.23 and 1.69 V with 20 mV to spare take 1.2 V to 1.8 V; twice
# the margin would start at 1.1 V, and a margin of the wrong sign would end
# at 1.7 V.
test rails-for-known-answer {fold rails that span the trips} -body {
    ::brw::fit::railsFor {1.69 1.23 1.45} 0.1 0.02 6
} -result {1.2 1.3 1.4 1.5 1.6 1.7 1.8}

test rails-for-fewest {close trips get rails added above} -body {
    ::brw::fit::railsFor {1.43 1.52} 0.1 0.02 6
} -result {1.4 1.5 1.6 1.7 1.8 1.9}

test rails-for-on-the-grid {a trip on the grid with no margin keeps its rail} -body {
    ::brw::fit::railsFor {1.3 1.6} 0.1 0.0 4
} -result {1.3 1.4 1.5 1.6}

test rails-for-garbled {a trip that is no number is refused} -body {
    ::brw::fit::railsFor {1.43 1.5x} 0.1 0.02 6
} -returnCodes error -result {"1.5x" is not a number}

test rails-for-no-trips {no trip is refused} -body {
    ::brw::fit::railsFor {} 0.1 0.02 6
} -returnCodes error -match glob -result {no trip*}

test rails-for-no-step {a step of zero is refused} -body {
    ::brw::fit::railsFor {1.43 1.52} 0.0 0.02 6
} -returnCodes error -match glob -result {*expected a step above zero}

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
# Speed
# ----------------------------------------------------------------------------

# Deep in weak inversion each drive squared is exp((Vgs - Vt) / (n ut)), so
# the surplus at a 10 mV overdrive is exp(-0.5 / (n ut)) (exp(0.01 / (n ut)) - 1).
test surplus-weak-inversion {surplus current against its weak-inversion limit} -body {
    set weak {vt_n 0.80 slope_n 1.20 vt_p 1.45 slope_p 1.50 log_ratio 0.70}
    set volts [expr {1.2 * $ut}]
    set expected [expr {exp(-0.5 / $volts) * (exp(0.01 / $volts) - 1.0)}]
    expr {abs([::brw::fit::surplus $weak 0.30 0.01 $ut] / $expected - 1.0) < 1e-3}
} -result 1

test surplus-garbled-overdrive {an overdrive that is no number is refused} -body {
    ::brw::fit::surplus $stage 0.30 1e-3x $ut
} -returnCodes error -match glob -result {*}

# ----------------------------------------------------------------------------
# Fold
# ----------------------------------------------------------------------------

# A held level of n0 that draws -20 pA at 0.1 V of sense and +20 pA at
# 0.2 V crosses zero halfway.
test zero-crossing-known-answer {sense where the held n0 draws no current} -body {
    lassign [::brw::fit::zeroCrossing {{0.1 -2e-11 0.0 1.5} {0.2 2e-11 0.0 1.5} {0.3 6e-11 0.0 1.5}} 1.5] level vlatch
    list [expr {abs($level - 0.15) < 1e-12}] $vlatch
} -result {1 1.5}

test zero-crossing-latched {a crossing with trip high is no armed level} -body {
    ::brw::fit::zeroCrossing {{0.1 -2e-11 0.0 1.5} {0.2 2e-11 1.5 0.0}} 1.5
} -result {}

test zero-crossing-none {a block that keeps its sign has no level} -body {
    ::brw::fit::zeroCrossing {{0.1 1e-11 0.0 1.5} {0.2 2e-11 0.0 1.5}} 1.5
} -result {}

test zero-crossing-garbled {a current that is no number is refused} -body {
    ::brw::fit::zeroCrossing {{0.1 -2e-11 0.0 1.5} {0.2 nan 0.0 1.5}} 1.5
} -returnCodes error -match glob -result {*}

test highest-known-answer {highest held level and its drop} -body {
    ::brw::fit::highest {{0.02 0.25 1.5} {0.05 0.27 1.5} {0.08 0.26 1.5}} 0.2
} -result {0.27 0.05}

test highest-at-deepest-drop {a level still rising at the deepest drop is refused} -body {
    ::brw::fit::highest {{0.02 0.25 1.5} {0.05 0.27 1.5}} 0.05
} -returnCodes error -match glob -result {sense still rises*}

test highest-empty {no level is refused} -body {
    ::brw::fit::highest {} 0.2
} -returnCodes error -match glob -result {no held level*}

test sense-at-drop-known-answer {sense between two held levels} -body {
    expr {abs([::brw::fit::senseAtDrop {{0.02 0.25} {0.04 0.27} {0.06 0.28}} 0.03] - 0.26) < 1e-12}
} -result 1

test sense-at-drop-outside {a drop beyond the levels is refused} -body {
    ::brw::fit::senseAtDrop {{0.02 0.25} {0.04 0.27}} 0.05
} -returnCodes error -match glob -result {no level of n0*}

test switch-volts-known-answer {median drop of n0 below vlatch at the folds} -body {
    expr {abs([::brw::fit::switchVolts {{1.5 1.40} {1.6 1.49} {1.4 1.31}}] - 0.10) < 1e-12}
} -result 1

test switch-volts-even-count {two folds give the mean of their drops} -body {
    expr {abs([::brw::fit::switchVolts {{1.5 1.40} {1.6 1.48}}] - 0.11) < 1e-12}
} -result 1

test switch-volts-n0-above-vlatch {n0 above vlatch at a fold is refused} -body {
    ::brw::fit::switchVolts {{1.5 1.40} {1.6 1.62}}
} -returnCodes error -match glob -result {*outside 0 to vlatch*}

test switch-volts-garbled {a fold that is no pair of numbers is refused} -body {
    ::brw::fit::switchVolts {{1.5 1.4x}}
} -returnCodes error -match glob -result {*not a pair of numbers}

test switch-volts-missing {no fold is refused} -body {
    ::brw::fit::switchVolts {}
} -returnCodes error -match glob -result {no fold*}

# Levels made in weak inversion from Vd = 0.5 V come back: the upper level
# lies n ut (2 (large - small) / Vd + ln(df(large) / df(small))) above the
# lower one.
test drain-volts-known-answer {drain volts from two levels near the top} -body {
    set weak {vt_n 0.80 slope_n 1.20 vt_p 1.45 slope_p 1.50 log_ratio 0.70}
    set small 0.025
    set large 0.050
    set loadShare [expr {log((1.0 - exp(-$large / $ut)) / (1.0 - exp(-$small / $ut)))}]
    set upper [expr {0.30 + 1.2 * $ut * (2.0 * ($large - $small) / 0.5 + $loadShare)}]
    set volts [::brw::fit::drainVolts $weak $ut [list 0.30 $upper] [list $small $large]]
    expr {abs($volts / 0.5 - 1.0) < 0.01}
} -result 1

# A sense step of exactly n ut ln(df(large) / df(small)) is the load's
# drain factor alone.
test drain-volts-drain-factor-alone {a gain at the drain factor's gets the ceiling} -body {
    set weak {vt_n 0.80 slope_n 1.20 vt_p 1.45 slope_p 1.50 log_ratio 0.70}
    set loadShare [expr {log((1.0 - exp(-0.05 / $ut)) / (1.0 - exp(-0.025 / $ut)))}]
    ::brw::fit::drainVolts $weak $ut [list 0.30 [expr {0.30 + 1.2 * $ut * $loadShare * 0.99}]] {0.025 0.05}
} -result 100.0

test drain-volts-wrong-order {an upper level below the lower is refused} -body {
    ::brw::fit::drainVolts $stage $ut {0.30 0.295} {0.025 0.05}
} -returnCodes error -match glob -result {*no finite gain}

test drain-volts-drops-reversed {drops that do not rise are refused} -body {
    ::brw::fit::drainVolts $stage $ut {0.30 0.31} {0.05 0.025}
} -returnCodes error -match glob -result {drops*}

# ----------------------------------------------------------------------------
# First inverter
# ----------------------------------------------------------------------------

# ln(1 + 1e-12) is 1e-12 - 5e-25 to rounding, where log(1.0 + y) is off
# by about 1e-4 of itself.
test log-one-plus-small {ln(1 + y) for a small y} -body {
    expr {abs([::brw::fit::logOnePlus 1e-12] / 1e-12 - 1.0) < 1e-12}
} -result 1

test log-one-plus-known-answer {ln(1 + y) for y of order one} -body {
    list [expr {abs([::brw::fit::logOnePlus [expr {exp(1.0) - 1.0}]] - 1.0) < 1e-12}] \
        [expr {abs([::brw::fit::logOnePlus -0.5] + log(2.0)) < 1e-12}]
} -result {1 1}

test log-one-plus-garbled {an input that is no number is refused} -body {
    ::brw::fit::logOnePlus 1e-3x
} -returnCodes error -match glob -result {*non-numeric*}

# With n0 falling at 100 V/s the pfet's current grows by e every 32.5 mV;
# far from its bound, a leakage of 20 V/s a farad takes b1 up 0.10798 V in
# 1 ms.
test leak-known-answer {leakage per farad from the rise time of b1} -body {
    set volts [expr {1.3 * 0.025}]
    set level [expr {20.0 * ($volts / 100.0 * (exp(100.0 * 1e-3 / $volts) - 1.0) - 1e-3)}]
    expr {abs([::brw::fit::leakPerFarad 0.025 1.3 1e12 $level 100.0 1e-3] / 20.0 - 1.0) < 1e-6}
} -result 1

# The same rise with the pfet bounded at 100 times the leakage, against a
# sum over 20,000 steps of 50 ns. Most of the charge comes at the bound.
test leak-bounded-known-answer {leakage per farad with the pfet at its bound} -body {
    set volts [expr {1.3 * 0.025}]
    set step 50e-9
    set charge 0.0
    for {set index 0} {$index < 20000} {incr index} {
        set drive [expr {exp(100.0 * ($index + 0.5) * $step / $volts)}]
        set charge [expr {$charge + 20.0 * ($drive / (1.0 + $drive / 100.0) - 1.0) * $step}]
    }
    expr {abs([::brw::fit::leakPerFarad 0.025 1.3 100.0 $charge 100.0 1e-3] / 20.0 - 1.0) < 1e-4}
} -result 1

# Long after the bound, b1 gains onRatio - 1 times the leakage, less the
# time taken to reach the bound, n ut ln(onRatio) / rate.
test leak-far-past-bound {a rise long after the bound is reached} -body {
    set leak [::brw::fit::leakPerFarad 0.025 1.3 1e3 0.5 1e6 1.0]
    expr {abs($leak * 999.0 * (1.0 - 1.3 * 0.025 * log(1e3) / 1e6) / 0.5 - 1.0) < 1e-6}
} -result 1

test leak-slower-rise-less-leakage {a later rise of b1 reads less leakage} -body {
    expr {[::brw::fit::leakPerFarad 0.025 1.3 1e3 0.1 100.0 2e-3] < [::brw::fit::leakPerFarad 0.025 1.3 1e3 0.1 100.0 1e-3]}
} -result 1

test leak-negative-time {b1 rising before the fold is refused} -body {
    ::brw::fit::leakPerFarad 0.025 1.3 1e3 0.1 100.0 -1e-4
} -returnCodes error -match glob -result {*expected all above zero}

test leak-bound-below-one {a bound under the leakage itself is refused} -body {
    ::brw::fit::leakPerFarad 0.025 1.3 0.5 0.1 100.0 1e-3
} -returnCodes error -match glob -result {*expected above one}

test leak-garbled-bound {a bound that is no number is refused} -body {
    ::brw::fit::leakPerFarad 0.025 1.3 1e3x 0.1 100.0 1e-3
} -returnCodes error -result {"1e3x" is not a number}

test leak-missing-input {a missing input is refused} -body {
    ::brw::fit::leakPerFarad 0.025 1.3 1e3 0.1 100.0
} -returnCodes error -match glob -result {wrong # args*}

cleanupTests
