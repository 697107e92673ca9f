# ----------------------------------------------------------------------------
# bench.test  log parsing and deck writing of the bench library
# ----------------------------------------------------------------------------

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set testDirectory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testDirectory] trim]
package require brw_bench 1.0

proc readCase {name} {
    global testDirectory
    set channel [open [file join $testDirectory cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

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

test bench-setting-missing {A missing environment setting is an error} -body {
    unset -nocomplain ::env(SIGNOFF_NOSUCH)
    ::brw::bench::setting nosuch
} -returnCodes error -result {SIGNOFF_NOSUCH is not set}

cleanupTests
