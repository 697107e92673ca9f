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

    # Deep in weak inversion many stages give the same folds. The bounds
    # keep the search near the devices' own values: at fs a free search
    # found vt_n 1.57 V and log_ratio -18, a standing current far above the
    # circuit's, and the model's transient then failed at the trip.
    variable stageBounds {
        vt_n      {-0.5 1.0}
        slope_n   { 0.6 2.0}
        vt_p      { 0.0 1.5}
        slope_p   { 0.6 2.0}
        log_ratio {-6.0 6.0}
    }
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
# load's gate drive VSG = vlatch - bias. The fit takes it at the fold.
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
    variable stageBounds
    variable numberForm
    set stage [dict create]
    foreach name $stageNames value $vector {
        if {![regexp $numberForm $value]} {
            error "$name \"$value\" is not a number"
        }
        lassign [dict get $stageBounds $name] low high
        if {$value < $low || $value > $high} {
            return 1e9
        }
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

# The fold rails for trips: every multiple of step from the last one at
# least margin below the lowest trip to the first one at least margin above
# the highest, with more above it up to count rails.
proc ::brw::fit::railsFor {trips step margin count} {
    variable numberForm
    if {![llength $trips]} {
        error "no trip to place the fold rails around"
    }
    foreach value [list {*}$trips $step $margin $count] {
        if {![regexp $numberForm $value]} {
            error "\"$value\" is not a number"
        }
    }
    if {!($step > 0.0 && $margin >= 0.0)} {
        error "rail step $step V and margin $margin V, expected a step above zero"
    }
    set low [tcl::mathfunc::min {*}$trips]
    set high [tcl::mathfunc::max {*}$trips]
    set first [expr {int(floor(($low - $margin) / $step + 1e-9))}]
    set last [expr {int(ceil(($high + $margin) / $step - 1e-9))}]
    set last [expr {max($last, $first + $count - 1)}]
    set rails {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend rails [format %.6g [expr {$index * $step}]]
    }
    return $rails
}

# ----------------------------------------------------------------------------
# Speed
# ----------------------------------------------------------------------------

# The nfet's current above the load's at overdrive volts past the balance
# level, per unit of the stage's current scale.
proc ::brw::fit::surplus {stage level overdrive ut} {
    dict with stage {}
    set drive [softplus [expr {($level + $overdrive - $vt_n) / (2.0 * $slope_n * $ut)}]]
    set rest  [softplus [expr {($level - $vt_n) / (2.0 * $slope_n * $ut)}]]
    return [expr {$drive ** 2 - $rest ** 2}]
}

# The stage's current scale over the capacitance of n0, and a fixed delay,
# from two times after sense steps past the balance by two overdrives. n0
# falls by swing volts at the nfet's surplus over the load,
# current_n * (drive(overdrive)^2 - drive(0)^2). Returns
# {current_per_farad delay}.
proc ::brw::fit::speed {stage vsg ut swing overdrives times} {
    set level [balance $stage $vsg $ut]
    lassign [lmap overdrive $overdrives {surplus $stage $level $overdrive $ut}] surplus1 surplus2
    lassign $times time1 time2
    if {!($surplus1 > 0.0 && $surplus2 > $surplus1)} {
        error "overdrives $overdrives give no rising surplus current"
    }
    if {!($time1 > $time2 && $time2 > 0.0)} {
        error "set times $times do not fall with the overdrive"
    }
    if {!($swing > 0.0)} {
        error "n0 swings $swing V, expected above zero"
    }
    # time = swing / (k * surplus) + delay, for both overdrives
    set scale [expr {$swing * (1.0 / $surplus1 - 1.0 / $surplus2) / ($time1 - $time2)}]
    set delay [expr {$time1 - $swing / ($scale * $surplus1)}]
    return [list $scale $delay]
}

# ----------------------------------------------------------------------------
# Fold and first inverter
# ----------------------------------------------------------------------------

# Where a block of held rows {sense current trip vlatch}, sense rising,
# draws no current with trip low: {sense vlatch} by linear interpolation at
# the first change of sign, or {} where there is none or the latch is set.
proc ::brw::fit::zeroCrossing {rows rail} {
    set previous {}
    foreach row $rows {
        lassign $row sense current trip vlatch
        if {$previous ne {}} {
            lassign $previous senseBefore currentBefore tripBefore
            if {($currentBefore < 0.0) != ($current < 0.0) || $current == 0.0} {
                if {max($trip, $tripBefore) > 0.5 * $rail} {
                    return {}
                }
                set level [expr {$senseBefore + ($sense - $senseBefore) * $currentBefore / ($currentBefore - $current)}]
                return [list $level $vlatch]
            }
        }
        set previous $row
    }
    return {}
}

# The highest sense level of the levels {drop sense ...} and its drop. A
# highest level at the deepest drop, dropEnd, is refused, since the fold
# may lie further down.
proc ::brw::fit::highest {levels dropEnd} {
    if {![llength $levels]} {
        error "no held level of n0 draws zero current in the window"
    }
    set best [lindex $levels 0]
    foreach level $levels {
        if {[lindex $level 1] > [lindex $best 1]} {
            set best $level
        }
    }
    if {[lindex $best 0] >= $dropEnd - 1e-9} {
        error "sense still rises with n0 held [lindex $best 0] V below vlatch"
    }
    return [list [lindex $best 1] [lindex $best 0]]
}

# The sense level at which n0 sits drop volts below vlatch, from levels
# {drop sense ...} with the drop rising.
proc ::brw::fit::senseAtDrop {levels drop} {
    set previous {}
    foreach level $levels {
        lassign $level at sense
        if {$at >= $drop} {
            if {$previous eq {}} {
                error "no level of n0 above [format %.4f $drop] V below vlatch"
            }
            lassign $previous atBefore senseBefore
            return [expr {$senseBefore + ($sense - $senseBefore) * ($drop - $atBefore) / ($at - $atBefore)}]
        }
        set previous $level
    }
    error "no level of n0 [format %.4f $drop] V or more below vlatch"
}

# The switching voltage, the median of vlatch less n0 at the last armed
# point of each fold, from pairs {vlatch n0}.
proc ::brw::fit::switchVolts {pairs} {
    variable numberForm
    if {![llength $pairs]} {
        error "no fold to read the switching voltage from"
    }
    set volts {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "fold point \"$pair\" is not a pair of vlatch and n0"
        }
        lassign $pair vlatch n0
        if {![regexp $numberForm $vlatch] || ![regexp $numberForm $n0]} {
            error "fold point \"$pair\" is not a pair of numbers"
        }
        if {!($n0 > 0.0 && $n0 < $vlatch)} {
            error "n0 at $n0 V lies outside 0 to vlatch at $vlatch V at a fold"
        }
        lappend volts [expr {$vlatch - $n0}]
    }
    set volts [lsort -real $volts]
    set middle [expr {[llength $volts] / 2}]
    if {[llength $volts] % 2} {
        return [lindex $volts $middle]
    }
    return [expr {([lindex $volts $middle-1] + [lindex $volts $middle]) / 2.0}]
}

# The drain voltage per e-fold of each current near the top, from the
# sense levels {lower upper} at which n0 sits drops {small large} volts
# below vlatch. Besides the load's own drain factor, the nfet's current at
# the upper level is exp(-2 (large - small) / Vd) of its current at the
# lower. A stage that gains as much as the drain factor alone allows, or
# more, shows no such dependence and gets the ceiling.
proc ::brw::fit::drainVolts {stage ut levels drops {ceiling 100.0}} {
    dict with stage {}
    lassign $levels lower upper
    lassign $drops small large
    if {!($small > 0.0 && $large > $small)} {
        error "drops $drops V, expected two rising above zero"
    }
    if {!($upper > $lower)} {
        error "n0 falls [format %.4f [expr {$large - $small}]] V for a sense step of [format %.6f [expr {$upper - $lower}]] V, no finite gain"
    }
    set atLower [softplus [expr {($lower - $vt_n) / (2.0 * $slope_n * $ut)}]]
    set atUpper [softplus [expr {($upper - $vt_n) / (2.0 * $slope_n * $ut)}]]
    set loadShare [expr {log((1.0 - exp(-$large / $ut)) / (1.0 - exp(-$small / $ut)))}]
    set folds [expr {2.0 * log($atUpper / $atLower) - $loadShare}]
    if {$folds * $ceiling <= 2.0 * ($large - $small)} {
        return $ceiling
    }
    return [expr {2.0 * ($large - $small) / $folds}]
}

# ln(1 + y), exact to rounding for a small y as well.
proc ::brw::fit::logOnePlus {y} {
    set sum [expr {1.0 + $y}]
    if {$sum == 1.0} {
        return [expr {double($y)}]
    }
    return [expr {log($sum) * $y / ($sum - 1.0)}]
}

# The first inverter's pull-down leakage per farad of b1, from the time
# that b1 takes to rise by level volts after n0 passes the fold while n0
# falls at rate volts a second. The pfet's current then grows as
# d = exp(a t), a = rate / (slope ut), from the leakage I, and is bounded
# softly at onRatio times it, I d / (1 + d / onRatio), as in the model, so
# level = I / C ((onRatio / a) ln((1 + d / onRatio) / (1 + 1 / onRatio)) - t).
proc ::brw::fit::leakPerFarad {ut slope onRatio level rate time} {
    variable numberForm
    foreach value [list $ut $slope $onRatio $level $rate $time] {
        if {![regexp $numberForm $value]} {
            error "\"$value\" is not a number"
        }
    }
    if {!($level > 0.0 && $rate > 0.0 && $time > 0.0 && $slope > 0.0 && $ut > 0.0)} {
        error "b1 rises $level V in $time s with n0 falling at $rate V/s, expected all above zero"
    }
    if {!($onRatio > 1.0)} {
        error "the pfet's current is bounded at $onRatio times the leakage, expected above one"
    }
    set per [expr {$rate / ($slope * $ut)}]
    set exponent [expr {$per * $time}]

    # ln(1 + exp(x) / onRatio), kept finite for a large x
    set shifted [expr {$exponent - log($onRatio)}]
    if {$shifted > 30.0} {
        set grown [expr {$shifted + exp(-$shifted)}]
    } else {
        set grown [logOnePlus [expr {exp($shifted)}]]
    }
    set charge [expr {$onRatio / $per * ($grown - [logOnePlus [expr {1.0 / $onRatio}]]) - $time}]
    if {!($charge > 0.0)} {
        error "b1 gains no charge in $time s with n0 falling at $rate V/s"
    }
    return [expr {$level / $charge}]
}
