# ----------------------------------------------------------------------------
# divider.tcl  DC trip of each trim code, largest and smallest step
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] trim]
package require brw_bench 1.0

set root   [file dirname [file dirname [file normalize [info script]]]]
set folder [::brw::bench::folder]
set step   4e-3

# Every node of the string and the armed core starts from its share of the
# sweep's first rail, so that each sweep opens on or next to its solution.
set channel [open [::brw::bench::setting netlist]]
set ratios [::brw::bench::unitRatios [read $channel]]
close $channel

# ----------------------------------------------------------------------------
# Sweep of one code
# ----------------------------------------------------------------------------

# The rail falls from high to low. The trip is where n0 falls through half
# of vlatch, which is the rail while clear holds the latch armed. n0 moves
# smoothly there, while just past it the chain flips within one step and
# Newton can settle on a false solution with bias off its ratio.
proc sweep {code high low} {
    global root folder step ratios
    set lines [list "* divider code $code" \
        ".include [::brw::bench::setting header]" \
        ".include [::brw::bench::setting netlist]" \
        ".include $root/spice/bootrailwatch.spice" \
        "" \
        "* fixture: clear and each set trim bit reach the swept rail through 1 kohm" \
        "vsupply supply 0 dc $high" \
        "rsupply supply vdd 1" \
        "rclear supply clear 1k"]
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend lines "rtrim$bit supply trim$bit 1k"
        } else {
            lappend lines "rtrim$bit trim$bit 0 1k"
        }
    }
    lappend lines \
        "xmacro vdd 0 trim4 trim3 trim2 trim1 trim0 clear flag bootrailwatch" \
        "xload flag 0 0 vdd vdd flagload sky130_fd_sc_hd__inv_2" \
        "cload flag 0 20f" \
        "" \
        "* KLU takes each point in half the time of the default solver" \
        ".options klu" \
        ""
    dict for {node ratio} $ratios {
        set name [expr {$node eq "bias" ? "xmacro.bias" : "xmacro.xdivider.$node"}]
        lappend lines [format ".nodeset v(%s)=%.6f" $name [expr {$ratio * $high}]]
    }
    # the armed core, its tap string on its ratios of vlatch
    set armed [list vlatch $high vshift $high n0 $high trip 0 b4 [expr {0.95 * $high}] \
        xshifter_b1 0 xshifter_b2 [expr {0.75 * $high}] xshifter_b3 0 \
        xrestorer_mid $high xrestorer_tripb $high xrestorer_x1 0 flag 0]
    foreach {tap unit} {t3 15 t4 17 t5 19} {
        lappend armed $tap [expr {$unit * $high / 20.0}]
    }
    foreach unit {1 2 3 4 5 6 7 8 9 10 11 12 13 14 16 18} {
        lappend armed xlatch_s$unit [expr {$unit * $high / 20.0}]
    }
    foreach {node level} $armed {
        lappend lines [format ".nodeset v(xmacro.xcore.%s)=%.6f" $node $level]
    }
    lappend lines ".control" \
        "dc vsupply $high $low -$step" \
        "let margin = v(n0) - v(vlatch) / 2" \
        "let last = length(margin) - 1" \
        "let above = margin\[0\]" \
        "let below = margin\[last\]" \
        "print above below" \
        "meas dc crossing when margin=0 fall=1" \
        ".endc" ".end"
    set lines [string map [list "v(n0)" "v(xmacro.xcore.n0)" "v(vlatch)" "v(xmacro.xcore.vlatch)"] $lines]
    set path $folder/code$code.spice
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel

    set output [::brw::bench::batch $path]
    set fallback [string match "*Transient op*" $output]
    if {[::brw::bench::value $output above] <= 0} {
        return [list high $fallback]
    }
    if {[::brw::bench::value $output below] >= 0} {
        return [list low $fallback]
    }
    return [list [::brw::bench::value $output crossing] $fallback]
}

# A trip outside the window moves the window 100 mV its way, three times at
# most, so that a large or negative step is measured and not lost.
proc windowed {code high low} {
    for {set try 0} {$try < 4} {incr try} {
        lassign [sweep $code $high $low] crossing fallback
        switch -exact -- $crossing {
            high {
                set high [format %.4f [expr {$high + 0.1}]]
            }
            low {
                set low [format %.4f [expr {$low - 0.1}]]
            }
            default {
                return [list $crossing $fallback $high]
            }
        }
    }
    error "code $code did not trip between $low V and $high V"
}

# A sweep whose first point fell back to ngspice's transient operating
# point is run again from 8 mV higher. The nodesets seed that transient, so
# both give the same trip when the fallback settled; a difference of more
# than 0.2 mV stops the bench.
proc trip {code high low} {
    global fallbacks
    lassign [windowed $code $high $low] first fallback high
    if {!$fallback} {
        return $first
    }
    lassign [windowed $code [format %.4f [expr {$high + 0.008}]] $low] second
    if {abs($second - $first) > 0.2e-3} {
        error "code $code fell back to a transient operating point and its two sweeps disagree: $first V and $second V"
    }
    incr fallbacks
    return $first
}

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# Code 0 sweeps 1.7 to 1.0 V, and every later code from 50 mV above to
# 30 mV below the trip of the code before, which holds a step of either
# sign. n0 is smooth over a 4 mV step, so the interpolated trip is good to
# a tenth of a mV.
set trips {}
set fallbacks 0
for {set code 0} {$code < 32} {incr code} {
    if {$code == 0} {
        set trip [trip 0 1.7 1.0]
    } else {
        set previous [lindex $trips end]
        set trip [trip $code [format %.4f [expr {$previous + 0.05}]] [format %.4f [expr {$previous - 0.03}]]]
    }
    lappend trips $trip
}

set steps {}
foreach lower [lrange $trips 0 end-1] upper [lrange $trips 1 end] {
    lappend steps [expr {($upper - $lower) * 1e3}]
}
puts "trips (V): [join [lmap trip $trips {format %.4f $trip}] { }]"
puts "codes whose first operating point fell back and agreed on a second sweep: $fallbacks"
::brw::bench::figure step_max_mv [format %.2f [tcl::mathfunc::max {*}$steps]]
::brw::bench::figure step_min_mv [format %.2f [tcl::mathfunc::min {*}$steps]]
::brw::bench::figure code0_trip_v [format %.4f [lindex $trips 0]]
::brw::bench::figure code31_trip_v [format %.4f [lindex $trips end]]
