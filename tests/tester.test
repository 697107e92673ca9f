# ----------------------------------------------------------------------------
# tester.test  tester protocol on ngspice against a stub deck
# ----------------------------------------------------------------------------

package require tcltest 2.5
::tcltest::configure {*}$argv
namespace import ::tcltest::test ::tcltest::cleanupTests

set testDirectory [file dirname [file normalize [info script]]]
set simDirectory [file join [file dirname $testDirectory] sim]

# ----------------------------------------------------------------------------
# Tester harness
# ----------------------------------------------------------------------------

# Sends the commands in turn and returns the replies, up to the first error
# reply, then the tester's exit status.
proc session {commands {temperature 27}} {
    global testDirectory simDirectory
    close [file tempfile logFile tester.log]
    set command [list | [info nameofexecutable] [file join $simDirectory tester.tcl] \
        [file join $testDirectory cases tester_stub.spice] $logFile -temp $temperature 2>@1]
    set chan [open $command r+]
    fconfigure $chan -buffering line
    set replies {}
    foreach line $commands {
        puts $chan $line
        if {[gets $chan reply] < 0} {
            lappend replies eof
            break
        }
        lappend replies $reply
        if {[string match error* $reply]} {
            break
        }
    }
    catch {puts $chan bye}
    set status [expr {[catch {close $chan}] ? "failed" : "ended"}]
    file delete $logFile
    return [list {*}$replies $status]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# held = 1.8 (1 - e^-2) = 1.556 V after a 2 ms clear, 0.944 V after 0.5 ms
# more and 0.573 V after 1 ms more, against the threshold of 0.9 V.
test tester-flag-wait {A wait of 0.5 ms reads set and 1 ms reads clear} -body {
    list [session {{rail 1.8} {clear 2e-3} {flag 0.5e-3}}] \
        [session {{rail 1.8} {clear 2e-3} {flag 1e-3}}]
} -result {{ok ok {flag 1} ended} {ok ok {flag 0} ended}}

# held = 1.138 V after a 1 ms clear and 1.556 V after 2 ms, 0.843 V and
# 1.153 V after a further 0.3 ms.
test tester-clear-width {A clear of 2 ms reads set and one of 1 ms reads clear} -body {
    list [session {{rail 1.8} {clear 2e-3} {flag 0.3e-3}}] \
        [session {{rail 1.8} {clear 1e-3} {flag 0.3e-3}}]
} -result {{ok ok {flag 1} ended} {ok ok {flag 0} ended}}

test tester-history {The second read continues the decay of the first} -body {
    session {{rail 1.8} {clear 2e-3} {flag 0.5e-3} {flag 0.5e-3}}
} -result {ok ok {flag 1} {flag 0} ended}

# 0.573 V reads clear against half of 1.8 V and set against half of 1.0 V.
test tester-rail-move {A read compares the flag with half of the moved rail} -body {
    session {{rail 1.8} {clear 2e-3} {rail 1.0} {flag 1e-3}}
} -result {ok ok ok {flag 1} ended}

# Code 16 sets bit 4 alone; a reversed bit order would set bit 0.
test tester-code-bits {Code 16 lifts trim4 with the rail and code 15 does not} -body {
    session {{rail 1.8} {code 16} {flag 0.1e-3} {code 15} {flag 0.1e-3} {code 1} {flag 0.1e-3}}
} -result {ok ok {flag 1} ok {flag 0} ok {flag 0} ended}

test tester-code-before-rail {A code sent before the rail follows the power-up ramp} -body {
    session {{code 16} {rail 1.8} {flag 10e-6}}
} -result {ok ok {flag 1} ended}

# ----------------------------------------------------------------------------
# Garbled commands
# ----------------------------------------------------------------------------

foreach {name line} {
    rail-missing    {rail}
    rail-extra      {rail 1.8 1.8}
    rail-word       {rail high}
    rail-negative   {rail -1.8}
    code-missing    {code}
    code-extra      {code 3 4}
    code-range      {code 32}
    code-fraction   {code 1.5}
    code-hex        {code 0x1f}
    clear-missing   {clear}
    clear-extra     {clear 5e-3 5e-3}
    clear-word      {clear long}
    clear-zero      {clear 0}
    clear-negative  {clear -5e-3}
    flag-missing    {flag}
    flag-extra      {flag 5e-3 1}
    flag-word       {flag soon}
    flag-negative   {flag -5e-3}
    unknown-word    {probe 5e-3}
} {
    test tester-garbled-$name "\"$line\" fails the session" -body [list \
        session [list {rail 1.8} $line {flag 1e-3}]] -result [list ok "error bad command \"$line\"" failed]
}

test tester-clear-before-rail {A clear before the power-up fails the session} -body {
    session {{clear 5e-3}}
} -result {{error clear before the rail is up} failed}

test tester-flag-before-rail {A read before the power-up fails the session} -body {
    session {{code 3} {flag 5e-3}}
} -result {ok {error flag read before the rail is up} failed}

test tester-wrong-temperature {An analysis at another temperature fails the session} -body {
    session {{rail 1.8} {clear 1e-3} {flag 1e-3}} 70
} -result {ok ok {error analysis ran at 27.000000 C, not 70 C} failed}

cleanupTests
