# ----------------------------------------------------------------------------
# trim.tcl  production trim search and trip bisection
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide brw_trim 1.0

# search returns the code, searchDict returns {code C tie 0|1 probes N}.
namespace eval ::brw::trim {
    namespace export search searchDict bisect
}

# ----------------------------------------------------------------------------
# Tester protocol
# ----------------------------------------------------------------------------

proc ::brw::trim::Send {chan command} {
    puts $chan $command
    flush $chan

    # An unterminated reply is treated as end of file because the tester
    # closed the channel before finishing the line.
    if {[gets $chan reply] < 0 || [eof $chan]} {
        error "tester closed the channel after \"$command\""
    }
    return [string trim $reply]
}

proc ::brw::trim::Expect {chan command expected} {
    set reply [Send $chan $command]
    if {$reply ne $expected} {
        error "tester replied \"$reply\" to \"$command\", expected \"$expected\""
    }
}

proc ::brw::trim::ReadFlag {chan} {
    set reply [Send $chan flag]
    switch -exact -- $reply {
        "flag 0" {return 0}
        "flag 1" {return 1}
    }
    error "tester replied \"$reply\" to \"flag\", expected \"flag 0\" or \"flag 1\""
}

proc ::brw::trim::Probe {chan code} {
    Expect $chan "code $code" ok
    Expect $chan clear ok
    return [ReadFlag $chan]
}

proc ::brw::trim::ProbeRail {chan volts} {
    Expect $chan "rail $volts" ok
    Expect $chan clear ok
    return [ReadFlag $chan]
}

proc ::brw::trim::Options {defaults given} {
    if {[llength $given] % 2} {
        error "option \"[lindex $given end]\" has no value"
    }
    foreach {name value} $given {
        if {![dict exists $defaults $name]} {
            error "unknown option \"$name\", must be [join [dict keys $defaults] {, }]"
        }
        dict set defaults $name $value
    }
    return $defaults
}

# ----------------------------------------------------------------------------
# Trim code search
# ----------------------------------------------------------------------------

proc ::brw::trim::search {chan args} {
    return [dict get [searchDict $chan {*}$args] code]
}

proc ::brw::trim::searchDict {chan args} {
    set rail [dict get [Options {-rail 1.45} $args] -rail]
    Expect $chan "rail $rail" ok

    # end codes
    if {[Probe $chan 0]} {
        error "every code sets the flag"
    }
    if {![Probe $chan 31]} {
        error "no code sets the flag"
    }
    set probes 2

    # binary search
    set low 0
    set high 31
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[Probe $chan $middle]} {
            set high $middle
        } else {
            set low $middle
        }
        incr probes
    }

    # tie check
    # Both codes are read again, and a code whose two reads differ marks a
    # tie. The higher code is reported in either case because it has read
    # set at least once.
    set upper [Probe $chan $high]
    set lower [Probe $chan $low]
    incr probes 2
    set tie [expr {!$upper || $lower}]

    return [dict create code $high tie $tie probes $probes]
}

# ----------------------------------------------------------------------------
# Falling trip bisection
# ----------------------------------------------------------------------------

proc ::brw::trim::bisect {chan code low high args} {
    set tolerance [dict get [Options {-tolerance 0.002} $args] -tolerance]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code \"$code\" is not in 0..31"
    }
    if {!($tolerance > 0)} {
        error "tolerance must be positive"
    }
    if {!($low < $high)} {
        error "window low end $low V is not below high end $high V"
    }
    Expect $chan "code $code" ok

    # window ends
    if {[ProbeRail $chan $high]} {
        error "flag set at $high V, trip is above the window"
    }
    if {![ProbeRail $chan $low]} {
        error "flag clear at $low V, trip is below the window"
    }

    # bisection
    while {$high - $low >= $tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        if {[ProbeRail $chan $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
