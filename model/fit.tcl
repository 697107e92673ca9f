# ----------------------------------------------------------------------------
# fit.tcl  model parameters from block runs
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide brw_fit 1.0

namespace eval ::brw::fit {
    variable numberForm {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # stage parameters in the order of the simplex, and the starts of the
    # search: vt_n slope_n vt_p slope_p log_ratio
    variable stageNames {vt_n slope_n vt_p slope_p log_ratio}
    variable stageStarts {
        {0.40 1.3 0.9 1.3  0.0}
        {0.20 0.8 0.7 0.8  0.0}
        {0.50 1.5 1.0 1.5  2.0}
        {0.15 0.7 0.7 0.6 -1.0}
        {0.30 1.0 0.8 1.0 -2.0}
    }
    variable stageSteps {0.05 0.1 0.05 0.1 1.0}
    variable iterations 3000
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Rows of numbers from a file that ngspice's wrdata wrote, each row COUNT
# numbers; an empty file or any other line is an error.
proc ::brw::fit::readRows {path count} {
    variable numberForm
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line $number: [llength $fields] fields, expected $count"
        }
        foreach field $fields {
            if {![regexp $numberForm $field]} {
                error "$path line $number: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# Linear interpolation in a table of x and y pairs sorted either way in x.
proc ::brw::fit::interpolate {pairs x} {
    set pairs [lsort -real -index 0 $pairs]
    lassign [lindex $pairs 0] x0 y0
    lassign [lindex $pairs end] x1 y1
    if {$x < $x0 || $x > $x1} {
        error "$x lies outside the table, $x0 to $x1"
    }
    foreach pair [lrange $pairs 1 end] {
        lassign $pair xb yb
        if {$x <= $xb} {
            if {$xb == $x0} {
                return $y0
            }
            return [expr {$y0 + ($yb - $y0) * ($x - $x0) / ($xb - $x0)}]
        }
        set x0 $xb
        set y0 $yb
    }
    return $y1
}

# ----------------------------------------------------------------------------
# Input stage balance
# ----------------------------------------------------------------------------

proc ::brw::fit::softplus {x} {
    if {$x > 40.0} {
        return $x
    }
    return [expr {log(1.0 + exp($x))}]
}

# The sense level at which the nfet's current equals the load's, each the
# EKV interpolation I = Is ln^2(1 + exp((Vgs - Vt) / (2 n Ut))), with the
# load's gate drive VSG = vlatch - bias.
proc ::brw::fit::balance {stage vsg ut} {
    dict with stage {}
    set drive [expr {exp($log_ratio / 2.0) * [softplus [expr {($vsg - $vt_p) / (2.0 * $slope_p * $ut)}]]}]
    if {$drive <= 0.0} {
        return -inf
    }
    # ln(exp(y) - 1), kept exact for a small y
    if {$drive < 1e-6} {
        set inverse [expr {log($drive) + $drive / 2.0}]
    } elseif {$drive > 40.0} {
        set inverse $drive
    } else {
        set inverse [expr {log(exp($drive) - 1.0)}]
    }
    return [expr {$vt_n + 2.0 * $slope_n * $ut * $inverse}]
}

# Largest difference between the balance and the measured levels, for
# points {vsg sense}.
proc ::brw::fit::stageError {stage points ut} {
    set worst 0.0
    foreach point $points {
        lassign $point vsg sense
        set level [balance $stage $vsg $ut]
        if {$level eq "-inf"} {
            return inf
        }
        set worst [expr {max($worst, abs($level - $sense))}]
    }
    return $worst
}

proc ::brw::fit::stageCost {vector points ut} {
    variable stageNames
    lassign $vector vt_n slope_n vt_p slope_p log_ratio
    if {$slope_n <= 0.05 || $slope_p <= 0.05} {
        return 1e9
    }
    set stage [dict create]
    foreach name $stageNames value $vector {
        dict set stage $name $value
    }
    set sum 0.0
    foreach point $points {
        lassign $point vsg sense
        set level [balance $stage $vsg $ut]
        if {$level eq "-inf"} {
            return 1e9
        }
        set sum [expr {$sum + ($level - $sense) ** 2}]
    }
    return $sum
}

# Nelder-Mead search over a fixed count of iterations from each start; the
# best vertex of all starts wins.
proc ::brw::fit::simplex {start steps points ut} {
    variable iterations
    set size [llength $start]
    set vertices [list $start]
    for {set index 0} {$index < $size} {incr index} {
        lappend vertices [lreplace $start $index $index [expr {[lindex $start $index] + [lindex $steps $index]}]]
    }
    set costs [lmap vertex $vertices {stageCost $vertex $points $ut}]

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $costs]
        set vertices [lmap index $order {lindex $vertices $index}]
        set costs [lmap index $order {lindex $costs $index}]
        set worst [lindex $vertices end]

        # centroid of all but the worst
        set centre {}
        for {set index 0} {$index < $size} {incr index} {
            set sum 0.0
            foreach vertex [lrange $vertices 0 end-1] {
                set sum [expr {$sum + [lindex $vertex $index]}]
            }
            lappend centre [expr {$sum / $size}]
        }
        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set reflectedCost [stageCost $reflected $points $ut]

        if {$reflectedCost < [lindex $costs 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expandedCost [stageCost $expanded $points $ut]
            if {$expandedCost < $reflectedCost} {
                lset vertices end $expanded
                lset costs end $expandedCost
            } else {
                lset vertices end $reflected
                lset costs end $reflectedCost
            }
        } elseif {$reflectedCost < [lindex $costs end-1]} {
            lset vertices end $reflected
            lset costs end $reflectedCost
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set contractedCost [stageCost $contracted $points $ut]
            if {$contractedCost < [lindex $costs end]} {
                lset vertices end $contracted
                lset costs end $contractedCost
            } else {
                set best [lindex $vertices 0]
                set vertices [lmap vertex $vertices {lmap b $best v $vertex {expr {0.5 * ($b + $v)}}}]
                set costs [lmap vertex $vertices {stageCost $vertex $points $ut}]
            }
        }
    }
    set order [lsort -real -indices $costs]
    return [list [lindex $vertices [lindex $order 0]] [lindex $costs [lindex $order 0]]]
}

# The stage parameters that fit points {vsg sense} best, as a dict.
proc ::brw::fit::stage {points ut} {
    variable stageNames
    variable stageStarts
    variable stageSteps
    if {[llength $points] < 6} {
        error "the stage fit needs at least six points, got [llength $points]"
    }
    set best {}
    set bestCost inf
    foreach start $stageStarts {
        lassign [simplex $start $stageSteps $points $ut] vector cost
        if {$cost < $bestCost} {
            set best $vector
            set bestCost $cost
        }
    }
    set stage [dict create]
    foreach name $stageNames value $best {
        dict set stage $name $value
    }
    return $stage
}

# ----------------------------------------------------------------------------
# Trip
# ----------------------------------------------------------------------------

# The rail at which the nfet on sense = ratio * rail - offset balances the
# load with vsg = (1 - biasRatio) * rail: above it the load wins and the part
# is armed. Bisection between low and high volts.
proc ::brw::fit::margin {stage ratio biasRatio offset ut rail} {
    set vsg [expr {(1.0 - $biasRatio) * $rail}]
    return [expr {$ratio * $rail - $offset - [balance $stage $vsg $ut]}]
}

proc ::brw::fit::trip {stage ratio biasRatio offset ut {low 0.5} {high 3.0}} {
    set atLow  [margin $stage $ratio $biasRatio $offset $ut $low]
    set atHigh [margin $stage $ratio $biasRatio $offset $ut $high]
    if {!($atLow > 0.0 && $atHigh < 0.0)} {
        error "no trip between $low V and $high V for ratio $ratio"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[margin $stage $ratio $biasRatio $offset $ut $middle] > 0.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The ratio of each code taken at that code's own trip. ratioTables holds a
# table {rail ratio} for each code; the ratio is read at 1.45 V first, then
# again at the trip it gives, a fixed three times.
proc ::brw::fit::ratiosAtTrip {stage ratioTables biasRatio ut} {
    set ratios {}
    set trips {}
    foreach table $ratioTables {
        set ratio [interpolate $table 1.45]
        for {set pass 0} {$pass < 3} {incr pass} {
            set rail [trip $stage $ratio $biasRatio 0.0 $ut]
            set ratio [interpolate $table $rail]
        }
        lappend ratios $ratio
        lappend trips [trip $stage $ratio $biasRatio 0.0 $ut]
    }
    return [list $ratios $trips]
}

# ----------------------------------------------------------------------------
# Speed
# ----------------------------------------------------------------------------

# The stage's current scale over the capacitance of n0, and the chain's
# delay, from two set times after sense steps past the balance by two
# overdrives. n0 falls by swing volts at the nfet's surplus over the load,
# current_n * (drive(overdrive)^2 - drive(0)^2), then the chain adds a fixed
# delay. Returns {current_per_farad chain_delay}.
proc ::brw::fit::speed {stage vsg ut swing overdrives times} {
    dict with stage {}
    set level [balance $stage $vsg $ut]
    set surplus {}
    foreach overdrive $overdrives {
        set drive [softplus [expr {($level + $overdrive - $vt_n) / (2.0 * $slope_n * $ut)}]]
        set rest  [softplus [expr {($level - $vt_n) / (2.0 * $slope_n * $ut)}]]
        lappend surplus [expr {$drive ** 2 - $rest ** 2}]
    }
    lassign $surplus surplus1 surplus2
    lassign $times time1 time2
    if {!($surplus1 > 0.0 && $surplus2 > $surplus1)} {
        error "overdrives $overdrives give no rising surplus current"
    }
    if {!($time1 > $time2 && $time2 > 0.0)} {
        error "set times $times do not fall with the overdrive"
    }
    # time = swing / (k * surplus) + delay, for both overdrives
    set scale [expr {$swing * (1.0 / $surplus1 - 1.0 / $surplus2) / ($time1 - $time2)}]
    set delay [expr {$time1 - $swing / ($scale * $surplus1)}]
    return [list $scale $delay]
}

# ----------------------------------------------------------------------------
# Gate charge
# ----------------------------------------------------------------------------

# The gate's total capacitance Ca and its overlap to the drain Cgd from one
# AC point, where the gate takes I = jw (Ca vgate - Cgd vdrain). Each of
# current, gate and drain is a complex {real imaginary}. Returns {Ca Cgd}.
proc ::brw::fit::gateCharge {omega current gate drain} {
    lassign $current p q
    lassign $gate a b
    lassign $drain x y
    set determinant [expr {$b * $x - $a * $y}]
    if {abs($determinant) < 1e-12 * hypot($a, $b) * hypot($x, $y) || $determinant == 0.0} {
        error "the drain does not answer the gate, so its overlap cannot be told apart"
    }
    set real [expr {$p / $omega}]
    set imaginary [expr {$q / $omega}]
    set total [expr {(-$x * $real - $y * $imaginary) / $determinant}]
    set overlap [expr {(-$b * $imaginary - $a * $real) / $determinant}]
    if {!($total > 0.0 && $overlap > 0.0 && $overlap < $total)} {
        error "gate charge gives Ca = $total F and Cgd = $overlap F"
    }
    return [list $total $overlap]
}

# ----------------------------------------------------------------------------
# Stage gain
# ----------------------------------------------------------------------------

# The drain voltage per e-fold of each current, from the sense level where
# n0 crosses half of vlatch and the lower level where it has risen by rise
# volts above that: the nfet's current there is exp(-2 rise / Vd) of its
# current at the balance.
proc ::brw::fit::drainVolts {stage ut level lowerLevel rise} {
    dict with stage {}
    set atBalance [softplus [expr {($level - $vt_n) / (2.0 * $slope_n * $ut)}]]
    set atLower   [softplus [expr {($lowerLevel - $vt_n) / (2.0 * $slope_n * $ut)}]]
    set decades [expr {2.0 * log($atBalance / $atLower)}]
    if {!($rise > 0.0 && $decades > 0.0)} {
        error "n0 rises $rise V for a sense step of [expr {$level - $lowerLevel}] V, no finite gain"
    }
    return [expr {2.0 * $rise / $decades}]
}
