# ----------------------------------------------------------------------------
# tester.tcl  trim tester protocol served by one ngspice process
# ----------------------------------------------------------------------------
#
# Usage: tclsh tester.tcl DECK LOG ?-temp CELSIUS? ?-release SECONDS? ?-wait SECONDS?
#
# DECK holds the macro with the sources vsupply, vlogic, vclear and
# vtrim0..vtrim4 and the load on flag. Commands arrive on stdin and replies leave on stdout.

package require Tcl 8.6
lappend auto_path [file dirname [file normalize [info script]]]
package require brw_bench 1.0

set deck    [lindex $argv 0]
set logFile [lindex $argv 1]
set options [dict merge {-temp {} -release 100e-6 -wait 3e-3} [lrange $argv 2 end]]
set log     [open $logFile a]

set rail  0.0
set code  0
set clear 0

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
    return $output
}

proc value {output name} {
    set number [::brw::bench::valueOrNone $output $name]
    if {$number eq {}} {
        fail "no value of $name in ngspice output"
    }
    return $number
}

set spice [open [list | ngspice -p $deck 2>@1] r+]
fconfigure $spice -buffering line
spice "set noaskquit"
if {[dict get $options -temp] ne {}} {
    spice "option temp=[dict get $options -temp]"
}

# ----------------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------------

proc applyCode {} {
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($::code >> $bit) & 1) * $::rail}]
        spice "alter @vtrim$bit\[pwl\] = \[ 0 $level \]"
    }
}

# The transient starts from the operating point with clear held at the rail,
# which is a clear of any length, then releases it and reads flag at the end.
proc probe {} {
    set release [dict get $::options -release]
    set stop    [expr {$release + [dict get $::options -wait]}]
    set edge    1e-9
    spice "alter @vclear\[pwl\] = \[ 0 $::rail $release $::rail [expr {$release + $edge}] 0 \]"
    set output [spice "tran [expr {$stop / 200.0}] $stop"]

    set temperatures [regexp -all -inline -line {Doing analysis at TEMP = (\S+)} $output]
    set wanted [dict get $::options -temp]
    foreach {- temperature} $temperatures {
        if {$wanted ne {} && abs($temperature - $wanted) > 0.01} {
            fail "analysis ran at $temperature C, not $wanted C"
        }
    }
    if {![llength $temperatures]} {
        fail "the transient ran no analysis"
    }

    set output [spice "let flaglast = v(flag)\[length(v(flag)) - 1\]\nprint flaglast"]
    set level [value $output flaglast]
    spice "destroy all"
    return [expr {$level > $::rail / 2.0}]
}

# ----------------------------------------------------------------------------
# Protocol loop
# ----------------------------------------------------------------------------

while {[gets stdin line] >= 0} {
    puts $log "> $line"
    set words [split [string trim $line]]
    switch -exact -- [lindex $words 0] {
        rail {
            set volts [lindex $words 1]
            if {[llength $words] != 2 || ![string is double -strict $volts] || $volts <= 0} {
                fail "bad command \"$line\""
            }
            set rail $volts
            spice "alter @vsupply\[pwl\] = \[ 0 $rail \]"
            spice "alter @vlogic\[pwl\] = \[ 0 $rail \]"
            applyCode
            set reply ok
        }
        code {
            set value [lindex $words 1]
            if {[llength $words] != 2 || ![string is integer -strict $value] || $value < 0 || $value > 31} {
                fail "bad command \"$line\""
            }
            set code $value
            applyCode
            set reply ok
        }
        clear {
            set clear 1
            set reply ok
        }
        flag {
            if {!$clear} {
                fail "flag read with no clear before it"
            }
            set clear 0
            set reply "flag [probe]"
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
