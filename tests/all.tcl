# ----------------------------------------------------------------------------
# all.tcl  run the trim test suite and check known misses
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5

set testDirectory [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Output capture
# ----------------------------------------------------------------------------

# tcltest keeps no list of failed test names, so stdout is copied into a
# buffer while the suite runs and the names are taken from its report.
namespace eval ::capture {
    variable text ""
}

proc ::capture::tee {subcommand channel args} {
    variable text
    switch -exact -- $subcommand {
        initialize {
            return {initialize finalize write}
        }
        write {
            append text [lindex $args 0]
            return [lindex $args 0]
        }
    }
}

# ----------------------------------------------------------------------------
# Suite run
# ----------------------------------------------------------------------------

chan push stdout ::capture::tee
set status [catch {
    ::tcltest::configure -testdir $testDirectory -file *.test {*}$argv
    ::tcltest::runAllTests
} message]
flush stdout
chan pop stdout
set report $::capture::text

if {$status} {
    puts "suite error: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

set failures {}
foreach {line name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $report] {
    if {$name ni $failures} {
        lappend failures $name
    }
}

set knownMisses {}
set missFile [file join $testDirectory known_misses.txt]
if {[file exists $missFile]} {
    set file [open $missFile r]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend knownMisses $line
        }
    }
    close $file
}

set totalPattern {:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)}
set totals [regexp -all -inline $totalPattern $report]
lassign [lrange $totals end-3 end] total passed skipped failed

set broken 0
if {[llength $totals] == 0 || $total == 0} {
    puts "no tests ran"
    set broken 1
} elseif {[string match "*Test file error*" $report]} {
    puts "a test file did not run to the end"
    set broken 1
}

# unexpected failures
set unexpected 0
foreach name $failures {
    if {$name in $knownMisses} {
        puts "known miss: $name"
    } else {
        incr unexpected
    }
}
if {[llength $totals] > 0 && $failed > [llength $failures]} {
    incr unexpected [expr {$failed - [llength $failures]}]
}

if {[llength $totals] == 0} {
    set passed 0
    set failed 0
}
puts "$passed passed, $failed failed"
exit [expr {$broken || $unexpected > 0}]
