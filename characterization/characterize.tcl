# ----------------------------------------------------------------------------
# characterize.tcl  datasheet figures at one corner after a 27 C trim
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set code [::brw::bench::trimmedCode]

set rail    [::brw::bench::setting vdd]
set nominal 1.8
set dipLow  1.25
set step    1e-6
set edge    1e-9
set hold    5e-3
set settle  5e-3
set average 2e-3
set wait    5e-3

proc stamp {seconds} {
    return [format %.12g $seconds]
}

# Errors unless the flag reads clear at the end of the power-up clear.
proc checkArmed {log level name} {
    if {[::brw::bench::value $log armed_flag_v] > 0.1 * $level} {
        error "the flag was set at the end of the clear in $name"
    }
}

# Rail points of a dip from the level to 1.25 V at the time given, held
# 5 ms, and the time at which the rail is back.
proc dipPoints {from level} {
    global step hold dipLow
    set low  [expr {$from + $step}]
    set rise [expr {$low + $hold}]
    set back [expr {$rise + $step}]
    set points [list [stamp $from] $level [stamp $low] $dipLow [stamp $rise] $dipLow [stamp $back] $level]
    return [list $points $back]
}

# The shortest width in low..high for which the command passes, bisected
# on a log scale to within 10 %. The caller has checked both ends.
proc shortestWidth {command low high} {
    set count [expr {int(ceil(log(log($high / $low) / log(1.1)) / log(2)))}]
    for {set probe 0} {$probe < $count} {incr probe} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$command $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

proc microseconds {seconds} {
    return [format %.4g [expr {$seconds * 1e6}]]
}

# ----------------------------------------------------------------------------
# Quiescent current
# ----------------------------------------------------------------------------

# One transient: 2 ms averaged 5 ms after the clear, then a dip that sets
# the flag and 2 ms averaged 5 ms after the rail is back.
set start [::brw::bench::armed $rail]
set begin [dict get $start end]
set clearFrom [expr {$begin + $settle}]
set clearTo   [expr {$clearFrom + $average}]
lassign [dipPoints $clearTo $rail] points back
set supply [list {*}[dict get $start supply] {*}$points]
set setFrom [expr {$back + $settle}]
set setTo   [expr {$setFrom + $average}]
set log [::brw::bench::transient quiescent $supply [dict get $start clear] $code [list \
    [::brw::bench::tran [stamp $setTo]] \
    "let supply = -i(vsupply)" \
    "meas tran armed_flag_v find v(flag) at=[stamp $begin]" \
    "meas tran clear_flag_max_v max v(flag) from=[stamp $clearFrom] to=[stamp $clearTo]" \
    "meas tran clear_current avg supply from=[stamp $clearFrom] to=[stamp $clearTo]" \
    "meas tran set_flag_min_v min v(flag) from=[stamp $setFrom] to=[stamp $setTo]" \
    "meas tran set_current avg supply from=[stamp $setFrom] to=[stamp $setTo]"] \
    {v(flag) v(vdd) i(vsupply)}]
checkArmed $log $rail quiescent
if {[::brw::bench::value $log clear_flag_max_v] > 0.1 * $rail} {
    error "the flag rose while the clear current was averaged"
}
if {[::brw::bench::value $log set_flag_min_v] < 0.9 * $rail} {
    error "the flag was not held set while the set current was averaged"
}
::brw::bench::figure iq_clear_na [format %.4g [expr {[::brw::bench::value $log clear_current] * 1e9}]]
::brw::bench::figure iq_set_na [format %.4g [expr {[::brw::bench::value $log set_current] * 1e9}]]

# ----------------------------------------------------------------------------
# Energy per trip and per clear
# ----------------------------------------------------------------------------

# At 1.45 V, armed with code 0, the code steps to 31 and back to 0, then
# one 5 ms clear. Each event's energy is taken over its own window less the
# leakage of the state that it leaves, the mean power over the window's last
# millisecond. The state before an event leaks differently, up to hundreds
# of pJ over the window at ff_hot and fs, so it is no baseline. The clear's
# window runs 5 ms past the clear's end so that it takes in the release.
set probeRail 1.45
set tripSpan  5e-3
set clearSpan [expr {2 * $settle}]
set start     [::brw::bench::armed $probeRail]
set begin     [dict get $start end]
set tripAt    [expr {$begin + $settle + $tripSpan}]
set tripEnd   [expr {$tripAt + $tripSpan}]
set clearAt   [expr {$tripEnd + $settle + $clearSpan}]
set clearOff  [expr {$clearAt + $edge + 5e-3}]
set clearEnd  [expr {$clearAt + $clearSpan}]
set finish    $clearEnd

set clear [list {*}[dict get $start clear] [stamp $clearAt] 0 [stamp [expr {$clearAt + $edge}]] $probeRail \
    [stamp $clearOff] $probeRail [stamp [expr {$clearOff + $edge}]] 0]
set trimPoints [list 0 0 [stamp $tripAt] 0 [stamp [expr {$tripAt + $edge}]] $probeRail \
    [stamp $tripEnd] $probeRail [stamp [expr {$tripEnd + $edge}]] 0]

# The deck holds code 0, so every bit's source is replaced by the step.
set control {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend control "alter @vtrim$bit\[pwl\] = \[ $trimPoints \]"
}
lappend control \
    [::brw::bench::tran [stamp $finish]] \
    "let power = -v(vdd) * i(vsupply)" \
    "meas tran armed_flag_v find v(flag) at=[stamp $begin]" \
    "meas tran before_trip_flag_v find v(flag) at=[stamp $tripAt]" \
    "meas tran tripped_flag_v find v(flag) at=[stamp $tripEnd]" \
    "meas tran before_clear_flag_v find v(flag) at=[stamp $clearAt]" \
    "meas tran cleared_flag_v find v(flag) at=[stamp $clearEnd]" \
    "meas tran trip_leakage_j integ power from=[stamp [expr {$tripAt - $tripSpan}]] to=[stamp $tripAt]" \
    "meas tran trip_j integ power from=[stamp $tripAt] to=[stamp $tripEnd]" \
    "meas tran clear_leakage_j integ power from=[stamp [expr {$clearAt - $clearSpan}]] to=[stamp $clearAt]" \
    "meas tran clear_j integ power from=[stamp $clearAt] to=[stamp $clearEnd]" \
    "meas tran trip_after_w avg power from=[stamp [expr {$tripEnd - 1e-3}]] to=[stamp $tripEnd]" \
    "meas tran clear_after_w avg power from=[stamp [expr {$clearEnd - 1e-3}]] to=[stamp $clearEnd]"
set log [::brw::bench::transient energy [dict get $start supply] $clear 0 $control \
    {v(flag) v(vdd) i(vsupply)}]

checkArmed $log $probeRail energy
foreach {name high} {before_trip_flag_v 0 tripped_flag_v 1 before_clear_flag_v 1 cleared_flag_v 0} {
    set level [::brw::bench::value $log $name]
    if {$high ? $level < 0.9 * $probeRail : $level > 0.1 * $probeRail} {
        error "energy: $name is $level V, the trip and clear did not happen as planned"
    }
}
foreach {event span} [list trip $tripSpan clear $clearSpan] {
    set total   [::brw::bench::value $log ${event}_j]
    set after   [::brw::bench::value $log ${event}_after_w]
    ::brw::bench::figure ${event}_before_nw [format %.4g [expr {[::brw::bench::value $log ${event}_leakage_j] / $span * 1e9}]]
    ::brw::bench::figure ${event}_after_nw [format %.4g [expr {$after * 1e9}]]
    ::brw::bench::figure ${event}_energy_pj [format %.4g [expr {($total - $after * $span) * 1e12}]]
}

# ----------------------------------------------------------------------------
# Set time against dip depth
# ----------------------------------------------------------------------------

set slow [::brw::bench::slowTrip $code]
::brw::bench::figure slow_trip_v [format %.4f $slow]

# Armed at 1.8 V, the rail steps below the slow trip and holds 20 ms. The
# transient stops once the flag is well up, because the set time is all
# that is read.
set data [list "# depth below trip (mV)  set time (ms)  generated by characterization/characterize.tcl"]
foreach depth {5 10 20 50 100 200} {
    set level  [expr {$slow - $depth * 1e-3}]
    set start  [::brw::bench::armed $nominal]
    set begin  [dict get $start end]
    set finish [expr {$begin + 20e-3}]
    set supply [list {*}[dict get $start supply] [stamp $begin] $nominal \
        [stamp [expr {$begin + $step}]] [format %.6f $level]]
    set log [::brw::bench::transient depth_${depth}mv $supply [dict get $start clear] $code [list \
        "stop when time > [stamp $begin]" \
        [::brw::bench::tran [stamp $finish]] \
        "let armed_flag_v = v(flag)\[length(v(flag)) - 1\]" \
        "print armed_flag_v" \
        "delete all" \
        "stop when v(flag) > [format %.4f [expr {0.75 * $level}]]" \
        "resume" \
        "let half = v(vdd) / 2" \
        "meas tran set_time when v(flag)=half rise=1 from=[stamp $begin]"] {v(flag) v(vdd)}]
    checkArmed $log $nominal "the $depth mV dip"
    set setTime [::brw::bench::valueOrNone $log set_time]
    if {$setTime eq {}} {
        puts "characterize: the flag did not set within 20 ms at $depth mV below the trip"
        continue
    }
    set milliseconds [format %.4g [expr {($setTime - $begin) * 1e3}]]
    ::brw::bench::figure dip_${depth}mv_set_ms $milliseconds
    lappend data [format "%-4d %s" $depth $milliseconds]
}
set channel [open [file join [::brw::bench::folder] dip.dat] w]
puts $channel [join $data \n]
close $channel

# ----------------------------------------------------------------------------
# Shortest dip that sets
# ----------------------------------------------------------------------------

# The width is the time spent at 1.25 V between the 1 us edges.
proc dipSets {width} {
    global code nominal step dipLow wait
    set start [::brw::bench::armed $nominal]
    set begin [dict get $start end]
    set low   [expr {$begin + $step}]
    set rise  [expr {$low + $width}]
    set back  [expr {$rise + $step}]
    set read  [expr {$back + $wait}]
    set supply [list {*}[dict get $start supply] [stamp $begin] $nominal [stamp $low] $dipLow \
        [stamp $rise] $dipLow [stamp $back] $nominal]
    set name dip_width_[format %.0f [expr {$width * 1e9}]]ns
    set log [::brw::bench::transient $name $supply [dict get $start clear] $code [list \
        [::brw::bench::tran [stamp $read]] \
        "meas tran armed_flag_v find v(flag) at=[stamp $begin]" \
        "meas tran flag_v find v(flag) at=[stamp $read]"]]
    checkArmed $log $nominal $name
    return [expr {[::brw::bench::value $log flag_v] > $nominal / 2.0}]
}

# The shortest width for which probe holds, bisected between 1 us and the
# longest width, or a line that says which end already decides it.
proc printShortest {figure probe longest what effect} {
    if {![$probe $longest]} {
        puts "characterize: a [microseconds $longest] us $what does not $effect, so the shortest is over [microseconds $longest] us"
    } elseif {[$probe 1e-6]} {
        puts "characterize: a 1 us $what already does $effect, so the shortest is 1 us or less"
    } else {
        ::brw::bench::figure $figure [microseconds [shortestWidth $probe 1e-6 $longest]]
    }
}

printShortest dip_width_us dipSets 3e-3 "dip to 1.25 V" "set the flag"

# ----------------------------------------------------------------------------
# Shortest clear
# ----------------------------------------------------------------------------

# The flag is set by the dip of the quiescent run, then the clear is high
# for the width between its 1 ns edges.
proc clearLeaves {width} {
    global code rail edge settle wait
    set start [::brw::bench::armed $rail]
    lassign [dipPoints [dict get $start end] $rail] points back
    set supply [list {*}[dict get $start supply] {*}$points]
    set clearAt  [expr {$back + $settle}]
    set clearOff [expr {$clearAt + $edge + $width}]
    set read     [expr {$clearOff + $edge + $wait}]
    set clear [list {*}[dict get $start clear] [stamp $clearAt] 0 [stamp [expr {$clearAt + $edge}]] $rail \
        [stamp $clearOff] $rail [stamp [expr {$clearOff + $edge}]] 0]
    set name clear_width_[format %.0f [expr {$width * 1e9}]]ns
    set log [::brw::bench::transient $name $supply $clear $code [list \
        [::brw::bench::tran [stamp $read]] \
        "meas tran armed_flag_v find v(flag) at=[stamp [dict get $start end]]" \
        "meas tran set_flag_v find v(flag) at=[stamp $clearAt]" \
        "meas tran flag_v find v(flag) at=[stamp $read]"]]
    checkArmed $log $rail $name
    if {[::brw::bench::value $log set_flag_v] < 0.9 * $rail} {
        error "the dip did not set the flag before the clear in $name"
    }
    return [expr {[::brw::bench::value $log flag_v] < $rail / 2.0}]
}

printShortest clear_width_us clearLeaves 5e-3 clear "leave the flag clear"
