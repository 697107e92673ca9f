# ----------------------------------------------------------------------------
# trim.test  trim search and bisection against the fake tester
# ----------------------------------------------------------------------------

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set testDirectory [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $testDirectory]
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

# The commands that the procedure sent, read back from the fake tester's log.
proc sentLines {caseName procedure args} {
    close [file tempfile logFile $caseName.log]
    try {
        set chan [startTester $caseName $logFile]
        try {
            set result [::brw::trim::$procedure $chan {*}$args]
        } finally {
            stopTester $chan
        }
        set lines [split [string trim [::tcltest::viewFile $logFile]] \n]
    } finally {
        file delete $logFile
    }
    return [list $result [lsearch -all -inline -not -exact $lines bye]]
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

test search-probe-order {Rail first, end codes next, then the bisection} -body {
    lassign [sentLines probe_order search] code lines
    list $code [lindex $lines 0] [lsearch -all -inline -glob $lines {code *}]
} -result {6 {rail 1.45} {{code 0} {code 31} {code 15} {code 7} {code 3} {code 5} {code 6} {code 6} {code 5}}}

test search-probe-words {A 300 ms clear, then each probe sets the code, clears for 5 ms and reads after 5 ms} -body {
    lassign [sentLines probe_order search] code lines
    lrange $lines 0 6
} -result {{rail 1.45} {clear 0.3} {code 0} {clear 5e-3} {flag 5e-3} {code 31} {clear 5e-3}}

test search-clear-and-wait {The clear width and the wait given are sent} -body {
    lassign [sentLines probe_order search -settle 0.1 -clear 2e-3 -wait 0.5e-3] code lines
    list $code [lsort -unique [lsearch -all -inline -glob $lines {clear *}]] \
        [lsort -unique [lsearch -all -inline -glob $lines {flag *}]]
} -result {6 {{clear 0.1} {clear 2e-3}} {{flag 0.5e-3}}}

test search-held-rail {The rail given is held through the search} -body {
    lassign [sentLines probe_order search -rail 1.5] code lines
    lsearch -all -inline -glob $lines {rail *}
} -result {{rail 1.5}}

test search-clear-zero {A clear of no width is refused before any command} -body {
    sentLines probe_order search -clear 0
} -returnCodes error -result {-clear must be a time in seconds above zero}

test search-settle-zero {A first clear of no width is refused before any command} -body {
    sentLines probe_order search -settle 0
} -returnCodes error -result {-settle must be a time in seconds above zero}

test search-settle-refused {A tester that refuses the first clear stops the search} -body {
    runSearch settle_refused
} -returnCodes error -result {tester replied "error bad clear" to "clear 0.3", expected "ok"}

test search-wait-word {A wait that is not a number is refused} -body {
    sentLines probe_order search -wait soon
} -returnCodes error -result {-wait must be a time in seconds above zero}

test search-unknown-option {An option of the bisection is refused by the search} -body {
    sentLines probe_order search -tolerance 0.001
} -returnCodes error -result {unknown option "-tolerance", must be -rail, -settle, -clear, -wait}

test search-option-no-value {An option without a value is refused} -body {
    sentLines probe_order search -clear
} -returnCodes error -result {option "-clear" has no value}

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
} -returnCodes error -result {tester replied "flag 1 1" to "flag 5e-3", expected "flag 0" or "flag 1"}

test search-flag-value-word {A flag value that is a word stops the search} -body {
    runSearch flag_value_word
} -returnCodes error -result {tester replied "flag maybe" to "flag 5e-3", expected "flag 0" or "flag 1"}

test search-flag-value-two {A flag value of 2 stops the search} -body {
    runSearch flag_value_two
} -returnCodes error -result {tester replied "flag 2" to "flag 5e-3", expected "flag 0" or "flag 1"}

test search-empty-reply {An empty reply line stops the search} -body {
    runSearch empty_reply
} -returnCodes error -result {tester replied "" to "clear 5e-3", expected "ok"}

test search-clear-refused {A tester that refuses the clear stops the search} -body {
    runSearch clear_refused
} -returnCodes error -result {tester replied "error bad clear" to "clear 5e-3", expected "ok"}

test search-end-of-file {End of file stops the search} -body {
    runSearch end_of_file
} -returnCodes error -result {tester closed the channel after "flag 5e-3"}

test search-no-code-sets {Code 31 reading clear is an error} -body {
    runSearch no_code_sets
} -returnCodes error -result {no code sets the flag}

test search-every-code-sets {Code 0 reading set is an error} -body {
    runSearch every_code_sets
} -returnCodes error -result {every code sets the flag}

# ----------------------------------------------------------------------------
# Repeated reads
# ----------------------------------------------------------------------------

proc runReads {caseName codes args} {
    set chan [startTester $caseName]
    try {
        return [::brw::trim::reads $chan $codes {*}$args]
    } finally {
        stopTester $chan
    }
}

test reads-known-answer {Codes 14 and 13 read set and clear in turn} -body {
    runReads known_answer {14 13 14 13 14 13}
} -result {1 0 1 0 1 0}

test reads-follow-history {A code whose reads change is read as the tester gives it} -body {
    runReads tie_lower_code {13 14 13 14}
} -result {0 1 1 1}

test reads-probe-words {Each read sets the code, clears for 5 ms and reads after 5 ms at the held rail} -body {
    lassign [sentLines known_answer reads {14 13}] flags lines
    list $flags $lines
} -result {{1 0} {{rail 1.45} {code 14} {clear 5e-3} {flag 5e-3} {code 13} {clear 5e-3} {flag 5e-3}}}

test reads-bad-code {A code outside 0..31 is refused before any command} -body {
    runReads known_answer {14 32}
} -returnCodes error -result {trim code "32" is not in 0..31}

test reads-garbled-flag {A garbled read stops the reads} -body {
    runReads flag_value_word {14 13 14 13}
} -returnCodes error -result {tester replied "flag maybe" to "flag 5e-3", expected "flag 0" or "flag 1"}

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

test bisect-probe-words {Each probe arms at 1.8 V, clears, steps the rail and reads} -body {
    lassign [sentLines bisect_known_trip bisect 14 1.40 1.50 -wait 3e-3] trip lines
    lrange $lines 0 8
} -result {{code 14} {rail 1.8} {clear 5e-3} {rail 1.50} {flag 3e-3} {rail 1.8} {clear 5e-3} {rail 1.40} {flag 3e-3}}

test bisect-arming-rail {The arming rail and the clear width given are sent} -body {
    lassign [sentLines bisect_known_trip bisect 14 1.40 1.50 -arm 1.62 -clear 1e-3] trip lines
    list [lsort -unique [lsearch -all -inline -glob $lines {clear *}]] [lrange $lines 1 3]
} -result {{{clear 1e-3}} {{rail 1.62} {clear 1e-3} {rail 1.50}}}

test bisect-wait-negative {A negative wait is refused} -body {
    runBisect bisect_known_trip 14 1.40 1.50 -wait -3e-3
} -returnCodes error -result {-wait must be a time in seconds above zero}

cleanupTests
