# ----------------------------------------------------------------------------
# model.tcl  block runs and the model's parameter card
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide brw_model 1.0
package require brw_bench 1.0
package require brw_fit 1.0

namespace eval ::brw::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # divider sweep, falling
    variable dividerRails {2.2 0.8 0.05}

    # Core folds: a rail each, sense from low to high in coarse steps and
    # then in fine ones around the fold.
    variable senseSweep  {-0.1 0.6 0.01 1e-3}
    variable guessWindow 0.03

    # The stage is fitted first at the rails given, then again on the grid
    # of railStep that spans the codes' trips with railMargin to spare, at
    # least railCount rails, the fewest that the stage fit takes, until the
    # trips ask for no other rails. A stage fitted over a wider span misses
    # the folds by more, and well below the trips the core may hold n0 at
    # no level of sense (1.1 V at sf).
    variable coreRails  {1.3 1.4 1.5 1.6 1.7 1.8}
    variable railStep   0.1
    variable railMargin 0.02
    variable railPasses 4
    variable railCount  6

    # n0 held below vlatch down to this drop, in coarse steps, then in fine
    # ones from the last drop on
    variable dropSweep {0.2 0.03 0.004 0.016}

    # Set-time runs, at the trips of two codes: the armed sense level below
    # the fold, two overdrives above it, and a long clear.
    variable speedCodes  {16 27}
    variable armedOffset 0.04
    variable overdrives  {0.003 0.009}
    variable armClear    20e-3
    variable settle      5e-3
    variable setWindow   10e-3
    variable leakCeiling 2e3

    # n0 crosses the fold a few microseconds before the latch sets at fs,
    # and a 50 us step jumped from above the fold to the latched state. A
    # source of its own puts breakpoints at these spacings over these
    # spans after the step, since a largest step of 1 us over the whole
    # run takes 40 s.
    variable marks {1e-6 1e-3 10e-6 10e-3}

    # The part powers up and is cleared this far above the trip, then the
    # rail falls to the trip in railFall. At fs the power-on block does not
    # re-arm on a power-up straight to 1.32 V, and the part stays set through
    # the clear.
    variable armHeadroom 0.3
    variable railFall    1e-3

    # t5, the last inverter's supply, as a share of vlatch
    variable tapRatio 0.95

    # the model's stages that the fit does not set
    variable fixed {
        cap_n0      1e-12
        cap_b1      500e-15
        slope_b1    1.3
        vt_b1       0.4
        on_ratio    1e3
        current_fb  2e-10
        slope_fb    1.3
        vt_fb       0.5
        g_clear     1e-6
        chain_share 0.375
        tau_chain   1e-6
        tau_trip    1e-6
        tau_latch   2e-6
        swing       0.01
        r_flag      10e3
        g_state     1e-6
        tau_power   100e-9
    }

    # The power-on reset level is not fitted: the model takes this default
    # until the power-on block is characterised.
    variable resetVolts 1.1
}

proc ::brw::model::thermalVoltage {celsius} {
    return [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
}

proc ::brw::model::writeDeck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Divider alone
# ----------------------------------------------------------------------------

# The divider alone on a rail source, every node set near its ratio of that
# rail, with more lines before the options. Each trim bit follows the rail
# through a gain of 0 or 1, which codeLines sets.
proc ::brw::model::dividerLines {title rail {extra {}}} {
    set lines [list "* $title" \
        ".include [::brw::bench::setting header]" \
        ".include [::brw::bench::setting netlist]" \
        "" \
        "vsupply vdd 0 dc $rail"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "etrim$bit trim$bit 0 vdd 0 0"
    }
    lappend lines "xdivider vdd 0 trim4 trim3 trim2 trim1 trim0 sense bias brw_divider" \
        {*}$extra ".options klu" ""
    dict for {node ratio} [::brw::bench::stringRatios] {
        set name [expr {$node in {bias sense} ? $node : "xdivider.$node"}]
        lappend lines [format ".nodeset v(%s)=%.6f" $name [expr {$ratio * $rail}]]
    }
    return $lines
}

proc ::brw::model::codeLines {code} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alter @etrim$bit\[gain\] = [expr {($code >> $bit) & 1}]"
    }
    return $lines
}

# sense and bias over a falling rail for every code, one sweep a code in a
# single run. Returns {senseTables biasTable}: a table {rail ratio} for each
# code, and one for bias, which no code moves.
proc ::brw::model::dividerRun {} {
    variable dividerRails
    set folder [::brw::bench::folder]
    lassign $dividerRails high low step
    set lines [dividerLines "divider alone, every code" $high]
    lappend lines ".control"
    for {set code 0} {$code < 32} {incr code} {
        lappend lines {*}[codeLines $code] \
            "dc vsupply $high $low -$step" \
            "wrdata $folder/divider_code_$code v(sense) v(bias)"
    }
    lappend lines ".endc" ".end"
    set path [writeDeck $folder/divider.spice $lines]
    ::brw::bench::batch $path

    set senseTables {}
    for {set code 0} {$code < 32} {incr code} {
        set rows [::brw::fit::readRows $folder/divider_code_$code 4]
        lappend senseTables [lmap row $rows {
            lassign $row rail sense - bias
            list $rail [expr {$sense / $rail}]
        }]
        if {$code == 0} {
            set biasTable [lmap row $rows {
                lassign $row rail - - bias
                list $rail [expr {$bias / $rail}]
            }]
        }
    }
    return [list $senseTables $biasTable]
}

# ----------------------------------------------------------------------------
# Core alone
# ----------------------------------------------------------------------------

# The core from the netlist with its sources: the rail, bias and sense, and
# clear through 1 kohm.
proc ::brw::model::coreLines {title supply bias sense clear} {
    set lines [list "* $title" \
        ".include [::brw::bench::setting header]" \
        ".include [::brw::bench::setting netlist]" \
        "" \
        "vsupply vdd 0 $supply" \
        "vbias bias 0 $bias" \
        "vsense sensesource 0 $sense" \
        "rsense sensesource sense 1k" \
        "vclear clearsource 0 $clear" \
        "rclear clearsource clear 1k" \
        "xcore sense bias clear vdd 0 flag brw_core" \
        "xload flag 0 0 vdd vdd flagload sky130_fd_sc_hd__inv_2" \
        "cload flag 0 20f" \
        ".options klu"]
    return $lines
}

# The armed core with n0 held by a source from low to high volts below
# vlatch, and sense swept from low to high at each of those levels, clear
# low. Holding n0 keeps the solver off the latched solution, which a sweep
# of sense alone often lands on near the fold. Returns, for each armed
# level of n0, {drop sense vlatch}: sense where the held n0 draws no current.
#
# trip is held low as well. At fs and 1.2 V the first point landed on the
# latched solution with n0 held, and with trip held the power-on block can
# land disarmed instead, which only loads the held source on trip.
proc ::brw::model::heldRows {name rail bias senseRange dropRange} {
    set folder [::brw::bench::folder]
    lassign $senseRange senseLow senseHigh senseStep
    lassign $dropRange dropLow dropHigh dropStep
    set senseCount [expr {int(round(($senseHigh - $senseLow) / $senseStep)) + 1}]
    set dropCount [expr {int(round(($dropHigh - $dropLow) / $dropStep)) + 1}]
    set first [format %.7f [expr {$rail - $dropLow}]]
    set last [format %.7f [expr {$rail - $dropLow - ($dropCount - 1) * $dropStep}]]
    set lines [coreLines "core alone, armed, n0 held" "dc $rail" "dc $bias" "dc $senseLow" "dc 0"]
    lappend lines "vhold xcore.n0 0 dc $first" "vtrip xcore.trip 0 dc 0"
    foreach {node level} [::brw::bench::armedNodes $rail] {
        if {$node ne "n0"} {
            lappend lines [format ".nodeset v(xcore.%s)=%.6f" $node $level]
        }
    }
    lappend lines ".control" "set wr_singlescale" \
        "dc vsense $senseLow [format %.7f [expr {$senseLow + ($senseCount - 1) * $senseStep}]] $senseStep vhold $first $last -$dropStep" \
        "wrdata $folder/$name.dat i(vhold) v(xcore.trip) v(xcore.vlatch)" \
        ".endc" ".end"
    ::brw::bench::batch [writeDeck $folder/$name.spice $lines]
    set rows [::brw::fit::readRows $folder/$name.dat 4]
    if {[llength $rows] != $senseCount * $dropCount} {
        error "$name: [llength $rows] rows, expected [expr {$senseCount * $dropCount}]"
    }
    set levels {}
    for {set column 0} {$column < $dropCount} {incr column} {
        set block [lrange $rows [expr {$column * $senseCount}] [expr {($column + 1) * $senseCount - 1}]]
        set crossing [::brw::fit::zeroCrossing $block $rail]
        if {$crossing ne {}} {
            lappend levels [list [expr {$dropLow + $column * $dropStep}] {*}$crossing]
        }
    }
    return $levels
}

# The fold of the armed core at one rail: the highest sense level at which
# the held n0 draws no current with the latch armed. A coarse grid, over
# the whole sense sweep or around a guess, finds it roughly, and a fine
# one around it. Returns {fold drop vlatch levels}: the fold, n0's drop
# below vlatch and vlatch there, and the fine grid's levels
# {drop sense vlatch}.
proc ::brw::model::fold {name rail bias {guess {}}} {
    variable senseSweep
    variable dropSweep
    variable guessWindow
    lassign $senseSweep low high coarse fine
    lassign $dropSweep dropHigh dropCoarse dropFine dropLow
    if {$guess ne {}} {
        set low [format %.4f [expr {$guess - $guessWindow}]]
        set high [format %.4f [expr {$guess + $guessWindow}]]
    }
    set levels [heldRows $name.coarse $rail $bias [list $low $high $coarse] [list $dropCoarse $dropHigh $dropCoarse]]
    lassign [::brw::fit::highest $levels $dropHigh] level drop
    set deepest [expr {min($dropHigh, $drop + $dropCoarse)}]

    # The stage's gain falls at high rails, so the fine grid reaches below
    # the shallowest coarse level as well, where the drain fit needs it.
    set floor [expr {min($level - 2.5 * $coarse, [lindex $levels 0 1] - 1.5 * $coarse)}]
    set window [list [format %.7f $floor] [format %.7f [expr {$level + 0.3 * $coarse}]] $fine]
    set levels [heldRows $name.fine $rail $bias $window [list $dropLow $deepest $dropFine]]
    lassign [::brw::fit::highest $levels $deepest] level drop

    # The held level rises steeply over the last millivolts of drop before
    # the chain flips, so the end is swept again in finer steps.
    set end [list [format %.7f [expr {$level - 0.5 * $fine}]] [format %.7f [expr {$level + 2.0 * $fine}]] [expr {$fine / 10.0}]]
    set ends [heldRows $name.end $rail $bias $end [list [expr {$drop - $dropFine}] [expr {$drop + $dropFine}] [expr {$dropFine / 8.0}]]]
    lassign [::brw::fit::highest $ends [expr {$drop + $dropFine}]] level drop
    set vlatch [lindex [lsearch -inline -index 0 -real $ends $drop] 2]
    return [list $level $drop $vlatch $levels]
}

# The fold at each rail given that points {vsg fold rail vlatch drop levels}
# lack, with bias on its ratio, each rail's coarse grid placed from the two
# nearest folds. Returns the points and the new ones, by rail.
proc ::brw::model::coreRun {biasTable rails {points {}}} {
    foreach rail $rails {
        if {[lsearch -index 2 -real $points $rail] >= 0} {
            continue
        }
        set bias [expr {[::brw::fit::interpolate $biasTable $rail] * $rail}]
        set guess {}
        if {[llength $points] > 1} {
            set byDistance [lsort -real -index 0 [lmap point $points {
                list [expr {abs([lindex $point 2] - $rail)}] $point
            }]]
            lassign [lindex $byDistance 0 1] - first railFirst
            lassign [lindex $byDistance 1 1] - second railSecond
            set guess [expr {$first + ($first - $second) / ($railFirst - $railSecond) * ($rail - $railFirst)}]
        }
        lassign [fold fold_[format %.0f [expr {$rail * 1e3}]]mv $rail $bias $guess] level drop vlatch levels
        lappend points [list [expr {$vlatch - $bias}] $level $rail $vlatch $drop $levels]
    }
    return [lsort -real -index 2 $points]
}

# Times from a step of sense past the fold to n0 at the fold and to the
# flag set, for each overdrive, at one rail. The part powers up above the
# rail with sense below the fold, is cleared for armClear, longer than the
# trim's clear, falls to the rail and settles before the step. Returns
# {gap tFold tFlag} for each overdrive, gap being vlatch less n0 before the
# step.
proc ::brw::model::setTimes {speedRail bias level switchVolts} {
    variable armedOffset
    variable overdrives
    variable armClear
    variable settle
    variable setWindow
    variable armHeadroom
    variable railFall
    variable marks
    set folder [::brw::bench::folder]
    set top [expr {$speedRail + $armHeadroom}]
    set start [::brw::bench::armed $top $armClear]
    set end [dict get $start end]
    set down [expr {$end + $railFall}]
    set begin [expr {$down + $settle}]
    set finish [expr {$begin + $setWindow}]
    set up [lindex [dict get $start supply] 2]
    set biasTop [expr {$bias * $top / $speedRail}]
    set clear [::brw::bench::pwl [::brw::bench::approached [dict get $start clear]]]
    set supply [::brw::bench::pwl [::brw::bench::approached [list 0 0 $up $top $end $top $down $speedRail]]]
    set biasRamp [::brw::bench::pwl [::brw::bench::approached [list 0 0 $up $biasTop $end $biasTop $down $bias]]]
    set points [list 0 0]
    set time $begin
    foreach {spacing span} $marks {
        set count [expr {int(round($span / $spacing))}]
        for {set index 0} {$index < $count} {incr index} {
            set time [expr {$time + $spacing}]
            lappend points [format %.9g $time] [expr {$index % 2}]
        }
    }
    set breakpoints [::brw::bench::pwl $points]

    set results {}
    foreach overdrive $overdrives {
        set armedLevel [expr {$level - $armedOffset}]
        set sense [::brw::bench::pwl [::brw::bench::approached [list 0 0 $end $armedLevel \
            $begin $armedLevel [expr {$begin + 1e-6}] [expr {$level + $overdrive}]]]]
        set name set_[format %.0f [expr {$speedRail * 1e3}]]mv_[format %.1f [expr {$overdrive * 1e3}]]mv
        set lines [coreLines "core alone, set time" $supply $biasRamp $sense $clear]
        lappend lines "vmarks marks 0 $breakpoints" "rmarks marks 0 1meg"
        lappend lines ".control" [::brw::bench::tran $finish] \
            "meas tran armed_flag_v find v(flag) at=$begin" \
            "let gap = v(xcore.vlatch) - v(xcore.n0)" \
            "meas tran gap_v find gap at=$begin" \
            "let drop = gap - $switchVolts" \
            "meas tran fold_time when drop=0 rise=1 from=$begin" \
            "let half = v(vdd) / 2" \
            "meas tran set_time when v(flag)=half rise=1 from=$begin" \
            ".endc" ".end"
        set output [::brw::bench::batch [writeDeck $folder/$name.spice $lines]]
        if {[::brw::bench::value $output armed_flag_v] > 0.1 * $speedRail} {
            error "the core was set before the step in $name"
        }
        set times {}
        foreach measure {fold_time set_time} {
            set time [::brw::bench::valueOrNone $output $measure]
            if {$time eq {}} {
                error "no $measure within [expr {$setWindow * 1e3}] ms in $name"
            }
            lappend times [expr {$time - $begin}]
        }
        lappend results [list [::brw::bench::value $output gap_v] {*}$times]
    }
    return $results
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

# The divider's ratios and the stage, from the divider and from the core's
# folds, at the header's corner and the temperature given. The stage is
# fitted at the rails given first, then on rails that span the trips of the
# codes given, until those rails no longer change. Returns a dict of the
# card's parameters, less the speeds, and what the fit saw.
proc ::brw::model::stageFit {celsius rails codes} {
    variable tapRatio
    variable fixed
    variable resetVolts
    variable railStep
    variable railMargin
    variable railPasses
    variable railCount
    set ut [thermalVoltage $celsius]
    lassign [dividerRun] senseTables biasTable
    set computed [coreRun $biasTable $rails]

    # stage, ratios and trips on the rails, until the rails are the ones
    # that the trips ask for
    for {set pass 1} {1} {incr pass} {
        set points [lmap rail $rails {lindex $computed [lsearch -index 2 -real $computed $rail]}]
        set folds [lmap point $points {lrange $point 0 1}]
        set stage [::brw::fit::stage $folds $ut]

        # bias at 1.45 V first, then at the middle trip
        set biasRatio [::brw::fit::interpolate $biasTable 1.45]
        lassign [::brw::fit::ratiosAtTrip $stage $senseTables $biasRatio $ut] ratios trips
        set middle [lindex [lsort -real $trips] 15]
        set biasRatio [::brw::fit::interpolate $biasTable $middle]
        lassign [::brw::fit::ratiosAtTrip $stage $senseTables $biasRatio $ut] ratios trips

        set wanted [::brw::fit::railsFor [lmap code $codes {lindex $trips $code}] $railStep $railMargin $railCount]
        if {$wanted eq $rails} {
            break
        }
        if {$pass >= $railPasses} {
            error "the fold rails still move after $railPasses passes, from {$rails} to {$wanted}"
        }
        set rails $wanted
        set computed [coreRun $biasTable $rails $computed]
    }
    set residual [::brw::fit::stageError $stage $folds $ut]
    set switchVolts [::brw::fit::switchVolts [lmap point $points {
        lassign $point - - - vlatch drop
        list $vlatch [expr {$vlatch - $drop}]
    }]]

    # gain near the top, between n0 a quarter and a half of the switching
    # voltage below vlatch, short of the feedback
    set drops [list [expr {$switchVolts / 4.0}] [expr {$switchVolts / 2.0}]]
    set drainVolts [lmap point $points {
        set levels [lindex $point 5]
        ::brw::fit::drainVolts $stage $ut [lmap drop $drops {::brw::fit::senseAtDrop $levels $drop}] $drops
    }]
    set drainVolt [lindex [lsort -real $drainVolts] [expr {[llength $drainVolts] / 2}]]

    set parameters [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set parameters ratio$code [lindex $ratios $code]
    }
    dict set parameters bias_ratio $biasRatio
    dict for {name value} $stage {
        dict set parameters $name $value
    }
    dict set parameters v_drain $drainVolt
    dict set parameters v_switch $switchVolts
    dict set parameters tap_ratio $tapRatio
    dict set parameters v_reset $resetVolts
    dict for {name value} $fixed {
        dict set parameters $name $value
    }
    return [dict create parameters $parameters trips $trips residual $residual \
        rails $rails folds $folds drain_volts $drainVolts]
}

# Every parameter of the model from the block runs at the header's corner
# and the temperature given: the stage fit, then the speed of the stage
# and the first inverter's leakage from set times at the trips of two codes. The whole delay from the fold to the flag is given to the
# first inverter, whose pfet must lift b1 to the chain's threshold. Returns a dict of the card's parameters and what the fit
# saw.
proc ::brw::model::fit {celsius} {
    variable coreRails
    variable tapRatio
    variable fixed
    variable overdrives
    variable speedCodes
    variable leakCeiling
    set ut [thermalVoltage $celsius]
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
    }
    set result [stageFit $celsius $coreRails $codes]
    set parameters [dict get $result parameters]
    set trips [dict get $result trips]
    set stage [dict filter $parameters key vt_n slope_n vt_p slope_p log_ratio]
    set biasRatio [dict get $parameters bias_ratio]
    set switchVolts [dict get $parameters v_switch]

    set speeds {}
    set leaks {}
    set setTimes {}
    foreach rail [lmap code $speedCodes {lindex $trips $code}] {
        set bias [expr {$biasRatio * $rail}]
        set vsg [expr {(1.0 - $biasRatio) * $rail}]
        set level [::brw::fit::balance $stage $vsg $ut]
        set runs [setTimes $rail $bias $level $switchVolts]
        lappend setTimes {*}$runs
        set gap [expr {([lindex $runs 0 0] + [lindex $runs 1 0]) / 2.0}]
        lassign [::brw::fit::speed $stage $vsg $ut [expr {$switchVolts - $gap}] $overdrives \
            [lmap run $runs {lindex $run 1}]] perFarad -
        lappend speeds $rail $perFarad
        foreach run $runs overdrive $overdrives {
            lassign $run - foldTime setTime
            set fall [expr {$perFarad * [::brw::fit::surplus $stage $level $overdrive $ut]}]
            lappend leaks [::brw::fit::leakPerFarad $ut [dict get $fixed slope_b1] [dict get $fixed on_ratio] \
                [expr {[dict get $fixed chain_share] * $rail}] $fall [expr {$setTime - $foldTime}]]
        }
    }
    lassign $speeds lowRail lowSpeed highRail highSpeed
    if {!($highSpeed > $lowSpeed)} {
        error "the stage is no faster at [format %.3f $highRail] V than at [format %.3f $lowRail] V"
    }
    set speedVolt [expr {($highRail - $lowRail) / log($highSpeed / $lowSpeed)}]
    set leak [expr {exp([tcl::mathop::+ {*}[lmap value $leaks {expr {log($value)}}]] / [llength $leaks])}]

    # A faster first inverter than leakCeiling volts a second makes the snap
    # too stiff for the solver: at ff_hot, and at fs with 1e4, where the slow
    # trip of code 20 stopped on a time step too small at the fold. On the
    # 1 mV/ms ramp the ceiling moves that trip by 0.4 mV.
    set leak [expr {min($leak, $leakCeiling)}]

    dict set parameters current_n [expr {$lowSpeed * [dict get $fixed cap_n0]}]
    dict set parameters speed_rail $lowRail
    dict set parameters speed_volt $speedVolt
    dict set parameters current_b1 [expr {$leak * [dict get $fixed cap_b1]}]
    dict set result parameters $parameters
    dict set result set_times $setTimes
    dict set result leaks $leaks
    return $result
}

# ----------------------------------------------------------------------------
# Model against the circuit
# ----------------------------------------------------------------------------

# A circuit trip outside the window moves the window 300 mV its way,
# three times at most, so that a large disagreement is printed and not lost.
proc ::brw::model::circuitTrip {code window} {
    lassign $window floor top
    return [::brw::bench::windowedTrip $code $top $floor {} {} 0.3]
}

# The slow falling trip of the model with the card given and of the whole
# circuit at each code, on the same ramp, armed above volts over the fit's
# trip and ending below volts under it. Returns rows
# {code fit model circuit error_mv}.
proc ::brw::model::compare {card trips codes above below} {
    set windows [lmap code $codes {
        set expected [lindex $trips $code]
        list [expr {$expected - $below}] [expr {$expected + $above}]
    }]
    ::brw::bench::useModel [osdi] $card [header [::brw::bench::setting temp]]
    set modelTrips [lmap code $codes window $windows {::brw::bench::slowTrip $code $window}]
    ::brw::bench::useTransistors
    set circuitTrips [lmap code $codes window $windows {circuitTrip $code $window}]
    return [lmap code $codes model $modelTrips circuit $circuitTrips {
        list $code [lindex $trips $code] $model $circuit [expr {($model - $circuit) * 1e3}]
    }]
}

# The model's DC trip from the fit against the whole circuit's slow falling
# trip at each code, windowed as in compare. Returns rows
# {code fit circuit error_mv}.
proc ::brw::model::compareFold {trips codes above below} {
    ::brw::bench::useTransistors
    return [lmap code $codes {
        set expected [lindex $trips $code]
        set circuit [circuitTrip $code [list [expr {$expected - $below}] [expr {$expected + $above}]]]
        list $code $expected $circuit [expr {($expected - $circuit) * 1e3}]
    }]
}

# Prints the rows of compare and returns the largest error in mV.
proc ::brw::model::report {rows} {
    puts [format "%-6s %-12s %-12s %-12s %s" code fit_v model_v circuit_v error_mv]
    set errors {}
    foreach row $rows {
        lassign $row code fit model circuit error
        lappend errors [expr {abs($error)}]
        puts [format "%-6d %-12.4f %-12.4f %-12.4f %+.2f" $code $fit $model $circuit $error]
    }
    return [tcl::mathfunc::max {*}$errors]
}

# A .model card for the parameters.
proc ::brw::model::card {parameters} {
    set lines [list "* bootrailwatch model parameters, written by the model fit" \
        ".model brw_model bootrailwatch"]
    dict for {name value} $parameters {
        lappend lines [format "+ %-11s = %.8g" $name $value]
    }
    return [join $lines \n]
}

proc ::brw::model::writeCard {path parameters} {
    set channel [open $path w]
    puts $channel [card $parameters]
    close $channel
    return $path
}

# A header for the model's own decks: the temperature and options of the
# corner's header, without the kit, whose devices the model does not use.
proc ::brw::model::header {celsius} {
    set channel [open [::brw::bench::setting header]]
    set options [lsearch -inline -all -regexp [split [read $channel] \n] {^\.option}]
    close $channel
    if {![llength $options]} {
        error "the header has no .option line"
    }
    set path [::brw::bench::folder]/model_header.spice
    set channel [open $path w]
    puts $channel [join [list ".temp $celsius" {*}$options] \n]
    close $channel
    return $path
}

# The compiled model beside the sources, built by make.
proc ::brw::model::osdi {} {
    variable root
    set path $root/build/model/bootrailwatch.osdi
    if {![file readable $path]} {
        error "$path is missing, run make first"
    }
    return $path
}
