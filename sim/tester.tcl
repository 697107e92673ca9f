# ----------------------------------------------------------------------------
# tester.tcl  trim tester protocol on one continuous transient
# ----------------------------------------------------------------------------
#
# Usage: tclsh tester.tcl DECK LOG -temp CELSIUS ?-settemp 0|1?
#
# DECK holds the macro with the sources vsupply, vlogic, vclear and
# vtrim0..vtrim4 and the load on flag. Commands arrive on stdin and replies
# leave on stdout. The analysis must run at CELSIUS, and -settemp 1 sets it.

package require Tcl 8.6
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

lassign $argv deck logFile
set log [open $logFile a]

# source timing, seconds
set ramp     100e-6
set move     1e-6
set edge     100e-9
set guard    10e-6
set approach {10e-6 1e-6}
set longest  1.0

# Code and clear edges take 100 ns, not 1 ns. After a pause and an alter, a
# 1 ns fall of clear landed the first stage on its latched state within
# that one step at fs, with n0 at the rail and nothing to pull it down; a
# 100 ns edge reads the same part correctly.

# The transient runs far beyond any session and is paused at each read. Its
# steps reach 200 us in the quiet stretches, because every edge either
# follows a read's hold point or, as the fall of a clear does, carries
# breakpoints ahead of it. A trim with its rereads then takes 30 to 40 s
# instead of over 50 s, with the same codes and reads at tt, ss_cold, sf
# and fs.
set finalTime 1000
set largest   200e-6

# ----------------------------------------------------------------------------
# ngspice link
# ----------------------------------------------------------------------------

proc fail {message} {
    puts $::log "tester: $message"
    close $::log
    puts stdout "error $message"
    flush stdout
    exit 1
}

# Every command is followed by an echo of a marker, and the output up to the
# marker's own line is the command's output. The prompt line that repeats the
# command also holds the marker, so only a whole line counts.
proc spice {command} {
    puts $::spice $command
    puts $::spice "echo @@end"
    set output {}
    while {1} {
        if {[gets $::spice line] < 0} {
            fail "ngspice ended during \"$command\""
        }
        puts $::log $line
        if {$line eq "@@end"} {
            break
        }
        append output $line \n
    }
    set bad [::brw::bench::spiceFault $output]
    if {$bad ne {}} {
        fail "ngspice: $bad"
    }
    checkTemperature $output
    return $output
}

proc value {output name} {
    set number [::brw::bench::valueOrNone $output $name]
    if {$number eq {}} {
        fail "no value of $name in ngspice output"
    }
    return $number
}

proc checkTemperature {output} {
    foreach {- temperature} [regexp -all -inline -line {Doing analysis at TEMP = (\S+)} $output] {
        if {abs($temperature - $::temperature) > 0.01} {
            fail "analysis ran at $temperature C, not $::temperature C"
        }
        set ::temperatureSeen 1
    }
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

set options [lrange $argv 2 end]
if {[llength $options] % 2} {
    fail "option \"[lindex $options end]\" has no value"
}
set options [dict merge {-temp {} -settemp 0} $options]
if {[dict size $options] != 2} {
    fail "unknown option in \"[lrange $argv 2 end]\", must be -temp or -settemp"
}
set temperature [dict get $options -temp]
if {![string is double -strict $temperature]} {
    fail "-temp must give the analysis temperature"
}
if {![string is boolean -strict [dict get $options -settemp]]} {
    fail "-settemp must be 0 or 1"
}
set temperatureSeen 0

set spice [open [list | ngspice -p $deck 2>@1] r+]
fconfigure $spice -buffering line
spice "set noaskquit"

# The pause check compares times a few nanoseconds apart at tens of
# milliseconds, beyond the seven digits that print gives by default.
spice "set numdgt=15"
if {[dict get $options -settemp]} {
    spice "option temp=$temperature"
}

# ----------------------------------------------------------------------------
# Source history
# ----------------------------------------------------------------------------

# Every source keeps its whole point list, because an alter replaces the
# list and the simulated past must not change.
set rail    {}
set code    0
set now     0.0
set running 0
set points [dict create supply {0 0} clear {0 0}]
for {set bit 0} {$bit < 5} {incr bit} {
    dict set points trim$bit {0 0}
}

proc stamp {seconds} {
    return [format %.12g $seconds]
}

# A point that repeats the last one is dropped, because two commands in a
# row start where the first one ended.
proc addPoint {source at level} {
    global points
    set list [dict get $points $source]
    if {[lindex $list end-1] == [stamp $at] && [lindex $list end] == $level} {
        return
    }
    dict lappend points $source [stamp $at] $level
}

proc bitLevel {bit value volts} {
    return [expr {(($value >> $bit) & 1) * $volts}]
}

# The rail, the logic rail and every set trim bit move together.
proc moveRail {volts span} {
    global rail now code
    set from [expr {$rail eq {} ? 0.0 : $rail}]
    addPoint supply $now $from
    addPoint supply [expr {$now + $span}] $volts
    for {set bit 0} {$bit < 5} {incr bit} {
        addPoint trim$bit $now [bitLevel $bit $code $from]
        addPoint trim$bit [expr {$now + $span}] [bitLevel $bit $code $volts]
    }
    set now [expr {$now + $span}]
    set rail $volts
}

proc setCode {value} {
    global rail now code
    if {$rail ne {}} {
        for {set bit 0} {$bit < 5} {incr bit} {
            addPoint trim$bit $now [bitLevel $bit $code $rail]
            addPoint trim$bit [expr {$now + $::edge}] [bitLevel $bit $value $rail]
        }
        set now [expr {$now + $::edge}]
    }
    set code $value
}

# The clear's falling edge comes after a quiet stretch of long steps, and
# gear integration that jumps from such a step to the 1 ns edge can land the
# first stage on its other state. Breakpoints 10 us and 1 us before the edge
# bring the step down first.
proc pulseClear {width} {
    global rail now edge
    set fall [expr {$now + $edge + $width}]
    addPoint clear $now 0
    addPoint clear [expr {$now + $edge}] $rail
    foreach lead $::approach {
        if {$lead < $width} {
            addPoint clear [expr {$fall - $lead}] $rail
        }
    }
    addPoint clear $fall $rail
    addPoint clear [expr {$fall + $edge}] 0
    set now [expr {$fall + $edge}]
}

# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

proc loadSources {} {
    global points
    foreach {source name} {supply vsupply supply vlogic clear vclear} {
        spice "alter @$name\[pwl\] = \[ [dict get $points $source] \]"
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        spice "alter @vtrim$bit\[pwl\] = \[ [dict get $points trim$bit] \]"
    }
}

proc simulatedTime {} {
    return [value [spice "let timenow = time\[length(time) - 1\]\nprint timenow"] timenow]
}

# Runs the transient to the read time and reads the flag there. Each PWL
# source sets a breakpoint only at its next point, and one whose list has
# ended sets none again, so every source holds its level to the read time
# and to one guard beyond it. The step after the read breakpoint is a tenth
# of the guard at most, so the transient pauses at or before the hold
# point, and the points added after the pause follow it.
proc readFlag {wait} {
    global now rail running points
    set read [expr {$now + $wait}]
    set hold [expr {$read + $::guard}]
    foreach source [dict keys $points] {
        set level [lindex [dict get $points $source] end]
        addPoint $source $read $level
        addPoint $source $hold $level
    }
    loadSources

    spice "stop when time > [stamp $read]"
    if {$running} {
        spice resume
    } else {
        spice [::brw::bench::tran $::finalTime $::largest]
        set running 1
    }
    spice "delete all"
    if {!$::temperatureSeen} {
        fail "the transient ran no analysis"
    }
    # The pause may land on the hold point itself, where the points added
    # next begin, so the hold point is allowed to within a picosecond.
    set reached [simulatedTime]
    if {$reached < $read || $reached > $hold + 1e-12} {
        fail "the transient paused at $reached s, not between $read s and $hold s"
    }
    set now $hold

    set level [value [spice "let flaglast = v(flag)\[length(v(flag)) - 1\]\nprint flaglast"] flaglast]
    return [expr {$level > $rail / 2.0}]
}

# ----------------------------------------------------------------------------
# Protocol loop
# ----------------------------------------------------------------------------

proc seconds {words line} {
    set value [lindex $words 1]
    if {[llength $words] != 2 || ![string is double -strict $value]
            || !($value > 0) || $value > $::longest} {
        fail "bad command \"$line\""
    }
    return $value
}

while {[gets stdin line] >= 0} {
    puts $log "> $line"
    set words [split [string trim $line]]
    switch -exact -- [lindex $words 0] {
        rail {
            set volts [lindex $words 1]
            if {[llength $words] != 2 || ![string is double -strict $volts]
                    || !($volts > 0) || $volts > 2.5} {
                fail "bad command \"$line\""
            }
            moveRail $volts [expr {$rail eq {} ? $ramp : $move}]
            set reply ok
        }
        code {
            set value [lindex $words 1]
            if {[llength $words] != 2 || ![regexp {^[0-9]{1,2}$} $value] || [scan $value %d] > 31} {
                fail "bad command \"$line\""
            }
            setCode [scan $value %d]
            set reply ok
        }
        clear {
            set width [seconds $words $line]
            if {$rail eq {}} {
                fail "clear before the rail is up"
            }
            pulseClear $width
            set reply ok
        }
        flag {
            set wait [seconds $words $line]
            if {$rail eq {}} {
                fail "flag read before the rail is up"
            }
            set reply "flag [readFlag $wait]"
        }
        bye {
            break
        }
        default {
            fail "bad command \"$line\""
        }
    }
    puts $log "< $reply"
    puts stdout $reply
    flush stdout
}

puts $spice quit
catch {close $spice}
close $log
