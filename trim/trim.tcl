# ----------------------------------------------------------------------------
# trim.tcl  production trim search and trip bisection
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide brw_trim 1.0

# search returns the code, searchDict returns {code C tie 0|1 probes N},
# reads returns one flag read for each code given.
namespace eval ::brw::trim {
    namespace export search searchDict reads bisect

    # Probe settings. The first clear's width, each probe's clear width and
    # the wait before the read, in seconds, are the datasheet's trim-flow
    # figures. The divider's ratio relaxes from its capacitors' to its
    # string's over hundreds of milliseconds after power-up at the slow-p
    # corners, so the search opens with one long clear at the held rail.
    variable defaults {
        -rail      1.45
        -arm       1.8
        -settle    0.3
        -clear     5e-3
        -wait      5e-3
        -tolerance 0.002
    }

    # options of the search or bisection in progress
    variable active {}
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
    variable active
    set command "flag [dict get $active -wait]"
    set reply [Send $chan $command]
    switch -exact -- $reply {
        "flag 0" {return 0}
        "flag 1" {return 1}
    }
    error "tester replied \"$reply\" to \"$command\", expected \"flag 0\" or \"flag 1\""
}

proc ::brw::trim::Clear {chan} {
    variable active
    Expect $chan "clear [dict get $active -clear]" ok
}

# The rail is held and the code changes. The clear resets the first stage
# with n0 high, so a probe starts the same whether the probe before it
# latched the part or not.
proc ::brw::trim::Probe {chan code} {
    Expect $chan "code $code" ok
    Clear $chan
    return [ReadFlag $chan]
}

# The part is armed by a clear at the arming rail, then the rail steps to the
# probe level.
proc ::brw::trim::ProbeRail {chan volts} {
    variable active
    Expect $chan "rail [dict get $active -arm]" ok
    Clear $chan
    Expect $chan "rail $volts" ok
    return [ReadFlag $chan]
}

# The defaults of the names given, overridden by the options given.
proc ::brw::trim::Options {names given} {
    variable defaults
    if {[llength $given] % 2} {
        error "option \"[lindex $given end]\" has no value"
    }
    set options [dict filter $defaults script {name value} {expr {$name in $names}}]
    foreach {name value} $given {
        if {![dict exists $options $name]} {
            error "unknown option \"$name\", must be [join $names {, }]"
        }
        dict set options $name $value
    }
    foreach name {-settle -clear -wait} {
        if {[dict exists $options $name] && !([string is double -strict [dict get $options $name]]
                && [dict get $options $name] > 0)} {
            error "$name must be a time in seconds above zero"
        }
    }
    return $options
}

# ----------------------------------------------------------------------------
# Trim code search
# ----------------------------------------------------------------------------

proc ::brw::trim::search {chan args} {
    return [dict get [searchDict $chan {*}$args] code]
}

proc ::brw::trim::searchDict {chan args} {
    variable active
    set active [Options {-rail -settle -clear -wait} $args]
    Expect $chan "rail [dict get $active -rail]" ok
    Expect $chan "clear [dict get $active -settle]" ok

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
# Repeated reads
# ----------------------------------------------------------------------------

# Each code of the list is probed in turn at the held rail, as the search
# probes it, and the reads are returned in the same order.
proc ::brw::trim::reads {chan codes args} {
    variable active
    set active [Options {-rail -clear -wait} $args]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "trim code \"$code\" is not in 0..31"
        }
    }
    Expect $chan "rail [dict get $active -rail]" ok
    return [lmap code $codes {Probe $chan $code}]
}

# ----------------------------------------------------------------------------
# Falling trip bisection
# ----------------------------------------------------------------------------

proc ::brw::trim::bisect {chan code low high args} {
    variable active
    set active [Options {-arm -clear -wait -tolerance} $args]
    set tolerance [dict get $active -tolerance]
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
