# ----------------------------------------------------------------------------
# bench.test  log parsing and deck writing of the bench library
# ----------------------------------------------------------------------------

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set testDirectory [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $testDirectory]
package require brw_bench 1.0

proc withinTolerance {expected actual} {
    lassign $expected target tolerance
    return [expr {[string is double -strict $actual]
                  && abs($actual - $target) <= $tolerance}]
}
::tcltest::customMatch within withinTolerance

proc readCase {name} {
    global testDirectory
    set channel [open [file join $testDirectory cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Source points
# ----------------------------------------------------------------------------

test bench-approached-known-answer {A held level gains breakpoints 10 us and 1 us before its edge} -body {
    ::brw::bench::approached {0 0 100e-6 1.8 5.1e-3 1.8 5.101e-3 0}
} -result {0 0 100e-6 1.8 0.00509 1.8 0.005099 1.8 5.1e-3 1.8 5.101e-3 0}

test bench-approached-short-hold {A level held 5 us gains only the breakpoint that fits} -body {
    ::brw::bench::approached {0 0 1e-9 1.45 5e-6 1.45 5.001e-6 0}
} -result {0 0 1e-9 1.45 4e-06 1.45 5e-6 1.45 5.001e-6 0}

test bench-approached-ramp {A ramp with no held level before it is left as it is} -body {
    ::brw::bench::approached {0 0 100e-6 1.8}
} -result {0 0 100e-6 1.8}

# ----------------------------------------------------------------------------
# Log values
# ----------------------------------------------------------------------------

test bench-value-known-answer {A printed value is read back exactly} -body {
    ::brw::bench::value [readCase ngspice_measures.txt] set_time
} -result 2.4273e-03

test bench-value-second-name {The name that follows is not taken for an earlier one} -body {
    ::brw::bench::value [readCase ngspice_measures.txt] recover_flag_min_v
} -result 1.799867e+00

test bench-value-missing {A measure that ngspice did not print is an error} -body {
    ::brw::bench::value [readCase ngspice_measures.txt] lowrail_flag_peak_v
} -returnCodes error -match glob -result {no value of lowrail_flag_peak_v*}

test bench-value-garbled {A value that is not a number is an error} -body {
    ::brw::bench::value [readCase ngspice_measures.txt] armed_flag_v
} -returnCodes error -match glob -result {no value of armed_flag_v*}

test bench-value-failed-measure {A failed measure gives no value, not an old one} -body {
    ::brw::bench::valueOrNone [readCase ngspice_failed_measure.txt] set_time
} -result {}

test bench-fault-failed-measure {A failed measure is no simulator fault} -body {
    ::brw::bench::spiceFault [readCase ngspice_failed_measure.txt]
} -result {}

test bench-fault-timestep {A collapsed timestep is a simulator fault} -body {
    ::brw::bench::spiceFault [readCase ngspice_timestep.txt]
} -match glob -result {doAnalyses: TRAN:  Timestep too small*}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc deckLines {code} {
    set ::env(SIGNOFF_HEADER) /nonexistent/header.spice
    set ::env(SIGNOFF_NETLIST) /nonexistent/cells.spice
    set path [::tcltest::makeFile {} bench_deck.spice]
    ::brw::bench::deck $path "deck test" {0 0 1e-3 1.8} {0 0} $code
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Code 5 sets bits 0 and 2; a reversed bit order would set bits 2 and 4.
test bench-deck-trim-bits {Set bits follow the rail and clear bits stay at 0 V} -body {
    lsearch -all -inline -glob [deckLines 5] vtrim*
} -result [list \
    {vtrim0 trimsource0 0 pwl(0 0 1e-3 1.8)} \
    {vtrim1 trimsource1 0 pwl(0 0 1e-3 0.0)} \
    {vtrim2 trimsource2 0 pwl(0 0 1e-3 1.8)} \
    {vtrim3 trimsource3 0 pwl(0 0 1e-3 0.0)} \
    {vtrim4 trimsource4 0 pwl(0 0 1e-3 0.0)}]

test bench-deck-fixture {Trim and clear pass through 1 kohm and the rail through 1 ohm} -body {
    set lines [deckLines 0]
    list [lsearch -inline -glob $lines {rsupply *}] [lsearch -inline -glob $lines {rclear *}] \
        [lsearch -inline -glob $lines {rtrim3 *}]
} -result {{rsupply supply vdd 1} {rclear clearsource clear 1k} {rtrim3 trimsource3 trim3 1k}}

# ----------------------------------------------------------------------------
# Armed start and transient line
# ----------------------------------------------------------------------------

test bench-armed-points {Power-up in 100 us, then a 5 ms clear at the rail with 1 ns edges} -body {
    set start [::brw::bench::armed 1.62]
    list [dict get $start supply] [dict get $start clear] [format %.9f [dict get $start end]]
} -result {{0 0 0.0001 1.62} {0 0 0.0001 0 0.000100001 1.62 0.005100001 1.62 0.005100002 0} 0.005100002}

test bench-tran-line {The transient line carries the largest step} -body {
    list [::brw::bench::tran 5m] [::brw::bench::tran 0.7 200e-6]
} -result {{tran 10u 5m 0 50e-6} {tran 10u 0.7 0 200e-6}}

# ----------------------------------------------------------------------------
# Slow falling trip
# ----------------------------------------------------------------------------

# Runs the slow ramp on stub cells whose flag crosses half the rail where
# the rail equals the trip given.
proc stubTrip {trip {cells slow_trip_cells.spice} {window {}} {arm {}}} {
    global testDirectory
    close [file tempfile folder slow_trip]
    file delete $folder
    file mkdir $folder
    set header [::tcltest::makeFile ".temp 27\n.param stubtrip=$trip" stub_header.spice $folder]
    array set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [file join $testDirectory cases $cells]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    try {
        return [::brw::bench::slowTrip 0 $window {} $arm]
    } finally {
        file delete -force $folder
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env [array get saved]
    }
}

test bench-slow-trip-known {A trip at 1.4321 V is read within 0.2 mV} -body {
    stubTrip 1.4321
} -match within -result {1.4321 0.0002}

test bench-slow-trip-above {A flag set at the top of the ramp is an error} -body {
    stubTrip 1.85
} -returnCodes error -result {flag set after the clear at 1.80 V, trip is above the window}

test bench-slow-trip-below {A flag still clear at the floor is an error} -body {
    stubTrip 1.05
} -returnCodes error -result {flag clear at 1.10 V, trip is below the window}

test bench-slow-trip-armed-above {Armed at 1.8 V, the rail falls to the top and the trip is read} -body {
    stubTrip 1.4321 slow_trip_cells.spice {1.10 1.50} 1.8
} -match within -result {1.4321 0.0002}

test bench-slow-trip-at-once {A flag that sets 100 us into the ramp is an error} -body {
    stubTrip 0 slow_trip_at_once_cells.spice
} -returnCodes error -result {flag set at once at 1.80 V, trip is above the window}

test bench-setting-missing {A missing environment setting is an error} -body {
    unset -nocomplain ::env(SIGNOFF_NOSUCH)
    ::brw::bench::setting nosuch
} -returnCodes error -result {SIGNOFF_NOSUCH is not set}


# ----------------------------------------------------------------------------
# Divider ratios
# ----------------------------------------------------------------------------

# Widths 10, 5 and 10 give drops of 1, 2 and 1 parts in 4.
test bench-ratios-known-answer {Each node's share follows the inverse unit widths} -body {
    set ratios [::brw::bench::unitRatios [readCase divider_units.spice]]
    list [format %.4f [dict get $ratios a]] [format %.4f [dict get $ratios bias]] [dict size $ratios]
} -result {0.2500 0.7500 2}

test bench-ratios-broken-string {A string with a missing unit is an error} -body {
    ::brw::bench::unitRatios [readCase divider_units_broken.spice]
} -returnCodes error -match glob -result {the string breaks off at node a}

test bench-ratios-no-divider {A netlist without the divider is an error} -body {
    ::brw::bench::unitRatios [readCase ngspice_measures.txt]
} -returnCodes error -match glob -result {no divider unit starts at vss}

cleanupTests
