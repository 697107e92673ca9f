# ----------------------------------------------------------------------------
# fake_tester.tcl  scripted production tester on stdin and stdout
# ----------------------------------------------------------------------------

lassign $argv caseFile logFile

# ----------------------------------------------------------------------------
# Case file
# ----------------------------------------------------------------------------

set setCodes {}
set reads    [dict create]
set trips    [dict create]
set replies  [dict create]
set hangups  {}

set file [open $caseFile r]
foreach line [split [read $file] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set words [lassign $line keyword]
    switch -exact -- $keyword {
        sets {
            lassign $words first last
            for {set code $first} {$code <= $last} {incr code} {
                lappend setCodes $code
            }
        }
        reads  {dict set reads [lindex $words 0] [lrange $words 1 end]}
        trip   {dict set trips {*}$words}
        reply  {dict set replies [lrange $words 0 1] [lindex $words 2]}
        hangup {lappend hangups $words}
        default {
            error "$caseFile: unknown keyword \"$keyword\""
        }
    }
}
close $file

# ----------------------------------------------------------------------------
# Flag model
# ----------------------------------------------------------------------------

# The flag comes up set at power-up. A clear leaves it as the listed reads
# or trips give it at the rail of the moment, and a later fall of the rail
# below the code's trip sets it again.

# A listed read sequence is consumed one entry per clear, and its last entry
# repeats once the list runs out.
proc reading {code rail} {
    global reads trips setCodes
    if {[dict exists $reads $code]} {
        set sequence [dict get $reads $code]
        if {[llength $sequence] > 1} {
            dict set reads $code [lrange $sequence 1 end]
        }
        return [lindex $sequence 0]
    }
    if {[dict exists $trips $code]} {
        return [expr {$rail < [dict get $trips $code]}]
    }
    return [expr {$code in $setCodes}]
}

proc fallSets {code rail} {
    global trips
    return [expr {[dict exists $trips $code] && $rail < [dict get $trips $code]}]
}

proc seconds {words} {
    set value [lindex $words 1]
    return [expr {[llength $words] == 2 && [string is double -strict $value] && $value > 0}]
}

# ----------------------------------------------------------------------------
# Command loop
# ----------------------------------------------------------------------------

fconfigure stdout -buffering line
if {$logFile ne ""} {
    set log [open $logFile w]
    fconfigure $log -buffering line
}

set code  0
set rail  {}
set latch 0
set count [dict create]

while {[gets stdin line] >= 0} {
    if {[info exists log]} {
        puts $log $line
    }
    set words [regexp -all -inline {\S+} $line]
    set command [lindex $words 0]
    dict incr count $command
    set key [list $command [dict get $count $command]]

    if {$key in $hangups} {
        exit 0
    }

    switch -exact -- $command {
        rail {
            if {[llength $words] == 2 && [string is double -strict [lindex $words 1]]} {
                if {$rail eq {}} {
                    set latch 1
                }
                set rail [lindex $words 1]
                if {[fallSets $code $rail]} {
                    set latch 1
                }
                set answer ok
            } else {
                set answer "error bad rail"
            }
        }
        code {
            set value [lindex $words 1]
            if {[llength $words] == 2 && [string is integer -strict $value]
                    && $value >= 0 && $value <= 31} {
                set code $value
                set answer ok
            } else {
                set answer "error bad code"
            }
        }
        clear {
            if {![seconds $words]} {
                set answer "error bad clear"
            } elseif {$rail eq {}} {
                set answer "error clear before the rail is up"
            } else {
                set latch [reading $code $rail]
                set answer ok
            }
        }
        flag {
            if {[seconds $words]} {
                set answer "flag $latch"
            } else {
                set answer "error bad flag"
            }
        }
        bye {
            exit 0
        }
        default {
            set answer "error unknown command"
        }
    }

    if {[dict exists $replies $key]} {
        set answer [dict get $replies $key]
    }
    puts $answer
}
