# ----------------------------------------------------------------------------
# results.test  results page from sign-off reports
# ----------------------------------------------------------------------------

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set testDirectory [file dirname [file normalize [info script]]]
set generator [file join [file dirname $testDirectory] doc results.tcl]

proc readCase {name} {
    global testDirectory
    set channel [open [file join $testDirectory cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs the generator on configuration NAME with this report and table of
# values in a folder of their own; an empty text leaves its file out. The
# page is returned, or the generator's first line as the error.
proc generate {name report values {run "fixture run"} {oldPage ""}} {
    global generator
    close [file tempfile folder results]
    file delete $folder
    set reportFolder [file join $folder reports $name]
    file mkdir [file join $reportFolder spec]
    writeFile [file join $folder $name.toml] ""
    if {$report ne ""} {
        writeFile [file join $reportFolder report.json] $report
    }
    if {$values ne ""} {
        writeFile [file join $reportFolder spec values.csv] $values
    }
    set page [file join $folder results.rst]
    if {$oldPage ne ""} {
        writeFile $page $oldPage
    }
    try {
        exec [info nameofexecutable] $generator -reports [file join $folder reports] \
            $run $page [file join $folder $name.toml] 2>@1
        set channel [open $page]
        return [read $channel]
    } on error message {
        if {$oldPage ne ""} {
            set channel [open $page]
            set message "[lindex [split $message \n] 0] / page: [read $channel]"
        }
        error [lindex [split $message \n] 0]
    } finally {
        catch {close $channel}
        file delete -force $folder
    }
}

proc knownPage {} {
    return [generate known [readCase results_known.json] [readCase results_known.csv]]
}

# The cells of the table line of ROW, cut at the columns of its rule; the
# first table holding the row is taken unless another is counted.
proc tableCells {page row {table 0}} {
    set lines [split $page \n]
    set index [lindex [lsearch -all -glob $lines "``$row``*"] $table]
    if {$index eq ""} {
        return "no line of $row"
    }
    while {![regexp {^=+( +=+)*$} [lindex $lines $index]]} {
        incr index -1
    }
    set rule [lindex $lines $index]
    set line [lindex $lines [lindex [lsearch -all -glob $lines "``$row``*"] $table]]
    set spans [regexp -all -inline -indices {=+} $rule]
    set cells {}
    foreach span $spans next [lrange $spans 1 end] {
        set last [expr {$next eq "" ? "end" : [lindex $next 0] - 1}]
        lappend cells [string trim [string range $line [lindex $span 0] $last]]
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

# Each row's values are listed with the worst first, last or in the middle.
test results-worst-first {A larger first value is the worst against a maximum} -body {
    tableCells [knownPage] trim_step
} -result {``trim_step`` {} 25 mV 16.97 tt met}

test results-worst-second {The value nearer the maximum is the worst of a two-sided row} -body {
    tableCells [knownPage] trip_trimmed
} -result {``trip_trimmed`` 1.42 1.48 V 1.4648 {ss_cold temp=27} met}

test results-worst-sample {The worst sample is named where it occurred} -body {
    tableCells [knownPage] untrimmed_code
} -result {``untrimmed_code`` 1 30 code 29 {tt temp=27 sample 2} met}

test results-states {Pending, out of reach and stretch rows are told apart} -body {
    set page [knownPage]
    lmap row {step_trip_agreement outage_sets_flag iq_fast_hot} {
        lindex [tableCells $page $row] end
    }
} -result {pending {out of reach} {stretch missed}}

test results-pending-reason {A pending row carries its reason} -body {
    set lines [split [knownPage] \n]
    set index [lsearch -exact $lines "``step_trip_agreement``"]
    string trim [lindex $lines $index+1]
} -result {missed at ss_cold (40.4 mV) against at most 5 mV}

test results-corner-worst {Each corner shows its own worst, blank where not measured} -body {
    set page [knownPage]
    list [tableCells $page trip_trimmed 1] [tableCells $page untrimmed_code 1] [tableCells $page iq_fast_hot 1]
} -result {{``trip_trimmed`` V layout 1.4506 1.4648 {}} {``untrimmed_code`` code layout 29 {} {}}\
{``iq_fast_hot`` nA schematic {} {} 359.57}}

test results-verdict {The verdict line is rebuilt as signoff prints it} -body {
    set lines [split [knownPage] \n]
    string trim [lindex $lines [lsearch -glob $lines "    SIGNOFF *"]]
} -result {SIGNOFF OPEN known (not signed off): 2 passed; open: spec; not applicable: goals}

test results-run {The page names its run and its generator} -body {
    set page [generate known [readCase results_known.json] [readCase results_known.csv] "CI run of commit abc1234"]
    list [string match "*``make results`` from ``doc/results.tcl``*" $page] \
        [string match "*following run: CI run of commit abc1234.*" [string map {\n " "} $page]]
} -result {1 1}

test results-drawn-checks {DRC and LVS of the drawn cell are given with their area} -body {
    set page [knownPage]
    set lines [split $page \n]
    list [regsub -all { +} [lsearch -inline -glob $lines DRC*] " "] \
        [regsub -all { +} [lsearch -inline -glob $lines LVS*] " "] [tableCells $page demo_core]
} -result {{DRC ``demo_core`` passed no violation} {LVS ``demo_core`` passed 61 devices and 6 ports match}\
{``demo_core`` 2592.6}}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test results-missing-report {A configuration without its report fails} -body {
    generate known "" [readCase results_known.csv]
} -returnCodes error -match glob -result {results: */known/report.json: no report of *known.toml*}

test results-garbled-report {A report cut short fails} -body {
    generate known [readCase results_garbled.json] [readCase results_known.csv]
} -returnCodes error -match glob -result {results: */known/report.json: not a JSON report}

test results-no-run {A page without its run fails} -body {
    generate known [readCase results_known.json] [readCase results_known.csv] "  "
} -returnCodes error -match glob -result {results: no run is named*}

test results-no-figure {A row that gave no value fails} -body {
    set report [string map [list \
        {"status": "pass", "text": "16.97 mV (at most 25) at tt; 2 values from 14.23 to 16.97"} \
        {"status": "fail", "text": "1 of 2 runs gave no value: at tt, step_max_mv has no value"}] \
        [readCase results_known.json]]
    generate known $report [readCase results_known.csv]
} -returnCodes error -match glob -result {results: *: row trim_step has no figure*}

test results-worst-disagrees {A worst value that is not the report's figure fails} -body {
    generate known [readCase results_known.json] \
        [string map {trim_step,tt,16.97 trim_step,tt,15.0} [readCase results_known.csv]]
} -returnCodes error -match glob -result {*the worst value of trim_step in values.csv, 15.0, is not its figure 16.97}

test results-unread-value {An unread line of values fails} -body {
    generate known [readCase results_known.json] "[string trimright [readCase results_known.csv]]\ntrim_step,tt,none,mV,layout\n"
} -returnCodes error -match glob -result {results: *values.csv: unread line "trim_step,tt,none,mV,layout"}

test results-missing-values {A report with rows and no table of values fails} -body {
    generate known [readCase results_known.json] ""
} -returnCodes error -match glob -result {results: *values.csv: no table of values}

test results-other-name {The report of another configuration fails} -body {
    generate other [readCase results_known.json] [readCase results_known.csv]
} -returnCodes error -match glob -result {results: *: a report of known, not of other}

test results-verdict-disagrees {A verdict that its checks do not give fails} -body {
    generate known [string map {{"verdict": "OPEN"} {"verdict": "PASS"}} [readCase results_known.json]] \
        [readCase results_known.csv]
} -returnCodes error -match glob -result {*the verdict PASS disagrees with its checks, which give OPEN}

test results-old-page-kept {A failed run leaves the page as it was} -body {
    generate known "" [readCase results_known.csv] "fixture run" "old page\n"
} -returnCodes error -match glob -result {results: *no report of * / page: old page}

cleanupTests
