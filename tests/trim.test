# ----------------------------------------------------------------------------
# trim.test  trim search and bisection against the fake tester
# ----------------------------------------------------------------------------

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set testDirectory [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testDirectory] trim]
package require brw_trim 1.0

# ----------------------------------------------------------------------------
# Tester harness
# ----------------------------------------------------------------------------

proc startTester {caseName {logFile ""}} {
    global testDirectory
    set command [list | [info nameofexecutable] \
        [file join $testDirectory fake_tester.tcl] \
        [file join $testDirectory cases $caseName.case]]
    if {$logFile ne ""} {
        lappend command $logFile
    }
    set chan [open $command r+]
    fconfigure $chan -buffering line
    return $chan
}

# The tester may already have closed its end, so errors from bye and close
# are ignored here.
proc stopTester {chan} {
    catch {puts $chan bye; flush $chan}
    catch {close $chan}
}

proc runSearch {caseName} {
    set chan [startTester $caseName]
    try {
        return [::brw::trim::searchDict $chan]
    } finally {
        stopTester $chan
    }
}

proc runBisect {caseName args} {
    set chan [startTester $caseName]
    try {
        return [::brw::trim::bisect $chan {*}$args]
    } finally {
        stopTester $chan
    }
}

proc withinTolerance {expected actual} {
    lassign $expected target tolerance
    return [expr {[string is double -strict $actual]
                  && abs($actual - $target) <= $tolerance}]
}
::tcltest::customMatch within withinTolerance

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

test search-known-answer {Trip between codes 13 and 14 gives 14} -body {
    runSearch known_answer
} -result {code 14 tie 0 probes 9}

test search-probe-order {Rail first, end codes next, then the bisection} -setup {
    close [file tempfile logFile probe_order.log]
} -body {
    set chan [startTester probe_order $logFile]
    try {
        set code [::brw::trim::search $chan]
    } finally {
        stopTester $chan
    }
    set lines [split [string trim [::tcltest::viewFile $logFile]] \n]
    list $code [lindex $lines 0] [lsearch -all -inline -glob $lines {code *}]
} -cleanup {
    file delete $logFile
} -result {6 {rail 1.45} {{code 0} {code 31} {code 15} {code 7} {code 3} {code 5} {code 6} {code 6} {code 5}}}

test search-tie-lower-code-reads-set-late {Code 13 reads clear then set, 14 is reported} -body {
    runSearch tie_lower_code
} -result {code 14 tie 1 probes 9}

test search-tie-higher-code-reads-clear-late {Code 14 reads set then clear, 14 is reported} -body {
    runSearch tie_higher_code
} -result {code 14 tie 1 probes 9}

test search-padded-replies {Blanks around a reply are accepted} -body {
    runSearch padded_replies
} -result {code 14 tie 0 probes 9}

test search-wrong-word {A different reply word stops the search} -body {
    runSearch wrong_word
} -returnCodes error -result {tester replied "okay" to "code 15", expected "ok"}

test search-extra-word {An extra reply word stops the search} -body {
    runSearch extra_word
} -returnCodes error -result {tester replied "flag 1 1" to "flag", expected "flag 0" or "flag 1"}

test search-flag-value-word {A flag value that is a word stops the search} -body {
    runSearch flag_value_word
} -returnCodes error -result {tester replied "flag maybe" to "flag", expected "flag 0" or "flag 1"}

test search-flag-value-two {A flag value of 2 stops the search} -body {
    runSearch flag_value_two
} -returnCodes error -result {tester replied "flag 2" to "flag", expected "flag 0" or "flag 1"}

test search-empty-reply {An empty reply line stops the search} -body {
    runSearch empty_reply
} -returnCodes error -result {tester replied "" to "clear", expected "ok"}

test search-end-of-file {End of file stops the search} -body {
    runSearch end_of_file
} -returnCodes error -result {tester closed the channel after "flag"}

test search-no-code-sets {Code 31 reading clear is an error} -body {
    runSearch no_code_sets
} -returnCodes error -result {no code sets the flag}

test search-every-code-sets {Code 0 reading set is an error} -body {
    runSearch every_code_sets
} -returnCodes error -result {every code sets the flag}

# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

test bisect-known-trip {Trip at 1.4537 V is found within half the tolerance} -body {
    runBisect bisect_known_trip 14 1.40 1.50
} -match within -result {1.4537 0.001}

test bisect-fine-tolerance {Trip at 1.4612 V is found within 0.1 mV} -body {
    runBisect bisect_fine_tolerance 9 1.40 1.50 -tolerance 0.0002
} -match within -result {1.4612 0.0001}

test bisect-trip-above-window {Flag set at the high end is an error} -body {
    runBisect bisect_trip_above_window 14 1.40 1.50
} -returnCodes error -result {flag set at 1.50 V, trip is above the window}

test bisect-trip-below-window {Flag clear at the low end is an error} -body {
    runBisect bisect_trip_below_window 14 1.40 1.50
} -returnCodes error -result {flag clear at 1.40 V, trip is below the window}

cleanupTests
