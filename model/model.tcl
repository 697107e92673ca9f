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

    # core sweeps: a rail each, sense rising through the balance
    variable coreRails  {0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2}
    variable senseSweep {-0.3 0.6 0.004}

    # Points this far outside the codes' trips are left out of the second
    # stage fit.
    variable fitMargin 0.2

    # n0 as a share of vlatch where the stage's finite gain is read
    variable drainShare 0.8

    # Set-time runs, at the trips of two codes near the ends: the armed sense
    # level below the balance, two overdrives above it, and a clear long
    # enough to arm the core at the low rail at ss_cold.
    variable speedCodes  {4 27}
    variable armedOffset 0.04
    variable overdrives  {0.02 0.06}
    variable armClear    20e-3
    variable settle      5e-3
    variable setWindow   30e-3

    # small-signal runs: the frequency of the gate's charge, and the sweep
    # that finds each tap's time constant
    variable gateFrequency 100
    variable tapSweep      {1e-4 1e6}

    # t5, the last inverter's supply, as a share of vlatch
    variable tapRatio 0.95

    # the model's chain stages that the fit does not set
    variable fixed {
        tau_trip   1e-6
        tau_latch  2e-6
        swing      0.01
        r_flag     10e3
        g_state    1e-6
        cap_n0     100e-15
    }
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
# clear through 1 kohm. Clear held high keeps the latch armed.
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

# The sense level at which n0 falls through half of vlatch, at each rail,
# with bias on its ratio, and the level at which it has fallen to the early
# share of vlatch. Returns points {vsg sense rail vlatch early}.
proc ::brw::model::coreRun {biasTable} {
    variable coreRails
    variable senseSweep
    variable drainShare
    set folder [::brw::bench::folder]
    lassign $senseSweep low high step
    set first [lindex $coreRails 0]
    set lines [coreLines "core alone, balance of the input stage" "dc $first" "dc 0" "dc 0" "dc $first"]
    foreach {node level} [::brw::bench::armedNodes $first] {
        lappend lines [format ".nodeset v(xcore.%s)=%.6f" $node $level]
    }
    lappend lines ".control"
    set index 0
    set biases {}
    foreach rail $coreRails {
        set bias [expr {[::brw::fit::interpolate $biasTable $rail] * $rail}]
        lappend biases $bias
        lappend lines "alter vsupply dc = $rail" "alter vclear dc = $rail" "alter vbias dc = $bias" \
            "dc vsense $low $high $step" \
            "let margin = v(xcore.n0) - v(xcore.vlatch) / 2" \
            "meas dc balance_$index when margin=0 fall=1" \
            "let early = v(xcore.n0) - $drainShare * v(xcore.vlatch)" \
            "meas dc early_$index when early=0 fall=1" \
            "let vlatch_$index = v(xcore.vlatch)\[0\]" \
            "print vlatch_$index"
        incr index
    }
    lappend lines ".endc" ".end"
    set output [::brw::bench::batch [writeDeck $folder/core.spice $lines]]

    set points {}
    set index 0
    foreach rail $coreRails bias $biases {
        set level [::brw::bench::valueOrNone $output balance_$index]
        set early [::brw::bench::valueOrNone $output early_$index]
        if {$level ne {} && $early ne {}} {
            set vlatch [::brw::bench::value $output vlatch_$index]
            lappend points [list [expr {$vlatch - $bias}] $level $rail $vlatch $early]
        }
        incr index
    }
    return $points
}

# Time from a step of sense past the balance to the flag set, for each
# overdrive, at one rail. The part powers up with sense below the balance,
# is cleared for armClear, longer than the trim's clear, and settles before
# the step.
proc ::brw::model::setTimes {speedRail bias level} {
    variable armedOffset
    variable overdrives
    variable armClear
    variable settle
    variable setWindow
    set folder [::brw::bench::folder]
    set start [::brw::bench::armed $speedRail $armClear]
    set begin [expr {[dict get $start end] + $settle}]
    set finish [expr {$begin + $setWindow}]
    set clear [::brw::bench::pwl [dict get $start clear]]
    set supply [::brw::bench::pwl [dict get $start supply]]
    set times {}
    foreach overdrive $overdrives {
        set armedLevel [expr {$level - $armedOffset}]
        set sense [::brw::bench::pwl [list 0 0 [dict get $start end] $armedLevel $begin $armedLevel \
            [expr {$begin + 1e-6}] [expr {$level + $overdrive}]]]
        set name set_[format %.0f [expr {$speedRail * 1e3}]]mv_[format %.0f [expr {$overdrive * 1e3}]]mv
        set lines [coreLines "core alone, set time" $supply "pwl(0 0 [lindex [dict get $start supply] 2] $bias)" \
            $sense $clear]
        lappend lines ".control" [::brw::bench::tran $finish] \
            "meas tran armed_flag_v find v(flag) at=$begin" \
            "let half = v(vdd) / 2" \
            "meas tran set_time when v(flag)=half rise=1 from=$begin" \
            ".endc" ".end"
        set output [::brw::bench::batch [writeDeck $folder/$name.spice $lines]]
        if {[::brw::bench::value $output armed_flag_v] > 0.1 * $speedRail} {
            error "the core was set before the step in $name"
        }
        set time [::brw::bench::valueOrNone $output set_time]
        if {$time eq {}} {
            error "the core did not set within [expr {$setWindow * 1e3}] ms in $name"
        }
        lappend times [expr {$time - $begin}]
    }
    return $times
}

# The input nfet's gate capacitance and its drain overlap, from the charge
# that an AC rail on sense drives at the balance, where n0 answers: the gate
# takes I = jw (Ca vsense - Cgd vn0). Returns {Ca Cgd}.
proc ::brw::model::gateCharge {rail bias level} {
    variable gateFrequency
    set folder [::brw::bench::folder]
    set lines [coreLines "core alone, gate charge at the balance" "dc $rail" "dc $bias" "dc $level ac 1" "dc $rail"]
    foreach {node value} [::brw::bench::armedNodes $rail] {
        lappend lines [format ".nodeset v(xcore.%s)=%.6f" $node $value]
    }
    lappend lines ".control" "ac lin 1 $gateFrequency $gateFrequency" \
        "let current = -i(vsense)" \
        "let current_re = real(current)" "let current_im = imag(current)" \
        "let sense_re = real(v(sense))" "let sense_im = imag(v(sense))" \
        "let n0_re = real(v(xcore.n0))" "let n0_im = imag(v(xcore.n0))" \
        "print current_re current_im sense_re sense_im n0_re n0_im" ".endc" ".end"
    set output [::brw::bench::batch [writeDeck $folder/gate.spice $lines]]
    foreach name {current_re current_im sense_re sense_im n0_re n0_im} {
        set $name [::brw::bench::value $output $name]
    }
    set omega [expr {2.0 * acos(-1.0) * $gateFrequency}]
    return [::brw::fit::gateCharge $omega [list $current_re $current_im] [list $sense_re $sense_im] [list $n0_re $n0_im]]
}

# Sense at each code as one RC, with the core's gate capacitance on it, at
# that code's trip. The string is a distributed line, so the capacitance
# that a kick from n0 meets grows as it spreads; it is read at the stage's
# own frequency, one over 2 pi times its set time, and the resistance at
# the sweep's lowest frequency. Returns {taus capacitances}, the latter with
# the gate.
proc ::brw::model::tapRun {trips gateFarads frequency} {
    variable tapSweep
    set folder [::brw::bench::folder]
    lassign $tapSweep low high
    set lines [dividerLines "divider alone, sense impedance at each code's trip" [lindex $trips 0] \
        [list "cgate sense 0 $gateFarads" "isense 0 sense dc 0 ac 1"]]
    lappend lines ".control"
    for {set code 0} {$code < 32} {incr code} {
        lappend lines {*}[codeLines $code] \
            "alter vsupply dc = [lindex $trips $code]" \
            "ac dec 10 $low $high" \
            "let resistive = real(v(sense))" \
            "let reactive = imag(v(sense))" \
            "meas ac resistance_$code find resistive at=$low" \
            "meas ac reactance_$code find reactive at=$frequency"
    }
    lappend lines ".endc" ".end"
    set output [::brw::bench::batch [writeDeck $folder/taps.spice $lines]]
    set taus {}
    set capacitances {}
    for {set code 0} {$code < 32} {incr code} {
        set resistance [::brw::bench::value $output resistance_$code]
        set reactance [::brw::bench::value $output reactance_$code]
        if {!($resistance > 0.0 && $reactance < 0.0)} {
            error "sense at code $code shows [format %.3g $resistance] ohm and [format %.3g $reactance] ohm"
        }
        set capacitance [expr {-1.0 / (2.0 * acos(-1.0) * $frequency * $reactance)}]
        lappend capacitances $capacitance
        lappend taus [expr {$resistance * $capacitance}]
    }
    return [list $taus $capacitances]
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

# Every parameter of the model from the block runs at the header's corner
# and the temperature given. Returns a dict of the card's parameters and
# what the fit saw.
proc ::brw::model::fit {celsius} {
    variable fitMargin
    variable drainShare
    variable tapRatio
    variable fixed
    variable overdrives
    set ut [thermalVoltage $celsius]

    # stage balance over every rail, then over the rails the trips span
    lassign [dividerRun] senseTables biasTable
    set points [coreRun $biasTable]
    set stage [::brw::fit::stage [lmap point $points {lrange $point 0 1}] $ut]
    set biasRatio [::brw::fit::interpolate $biasTable 1.45]
    lassign [::brw::fit::ratiosAtTrip $stage $senseTables $biasRatio $ut] ratios trips
    set low  [expr {[tcl::mathfunc::min {*}$trips] - $fitMargin}]
    set high [expr {[tcl::mathfunc::max {*}$trips] + $fitMargin}]
    set near [lmap point $points {
        if {[lindex $point 2] < $low || [lindex $point 2] > $high} continue
        lrange $point 0 1
    }]
    set stage [::brw::fit::stage $near $ut]
    set middle [lindex [lsort -real $trips] 15]
    set biasRatio [::brw::fit::interpolate $biasTable $middle]
    lassign [::brw::fit::ratiosAtTrip $stage $senseTables $biasRatio $ut] ratios trips
    set residual [::brw::fit::stageError $stage $near $ut]
    set drainVolts [lmap point $points {
        lassign $point - level rail vlatch early
        if {$rail < $low || $rail > $high} continue
        ::brw::fit::drainVolts $stage $ut $level $early [expr {(0.5 - $drainShare) * -$vlatch}]
    }]
    set drainVolt [lindex [lsort -real $drainVolts] [expr {[llength $drainVolts] / 2}]]

    # gate charge at the middle code's trip
    set vsg [expr {(1.0 - $biasRatio) * $middle}]
    lassign [gateCharge $middle [expr {$biasRatio * $middle}] [::brw::fit::balance $stage $vsg $ut]] gateFarads overlapFarads

    # speed at the trips of two codes near the ends
    variable speedCodes
    set speeds {}
    set delays {}
    set setTimes {}
    foreach rail [lmap code $speedCodes {lindex $trips $code}] {
        set vsg [expr {(1.0 - $biasRatio) * $rail}]
        set level [::brw::fit::balance $stage $vsg $ut]
        set times [setTimes $rail [expr {$biasRatio * $rail}] $level]
        lappend setTimes {*}$times
        set swingN0 [expr {$rail * (1.0 - $tapRatio / 2.0)}]
        lassign [::brw::fit::speed $stage $vsg $ut $swingN0 $overdrives $times] perFarad delay
        lappend speeds $rail $perFarad
        lappend delays $delay
    }
    lassign $speeds lowRail lowSpeed highRail highSpeed
    if {!($highSpeed > $lowSpeed)} {
        error "the stage is no faster at [format %.3f $highRail] V than at [format %.3f $lowRail] V"
    }
    set speedVolt [expr {($highRail - $lowRail) / log($highSpeed / $lowSpeed)}]

    # each tap as one RC at the stage's frequency, from the first overdrive's
    # set times
    set stageTime [expr {sqrt([lindex $setTimes 0] * [lindex $setTimes 2])}]
    set stageFrequency [expr {1.0 / (2.0 * acos(-1.0) * $stageTime)}]
    lassign [tapRun $trips $gateFarads $stageFrequency] taus capacitances

    # b4 falls from the tap to half the rail in ln(2 tapRatio) chain constants
    set chainDelay [expr {max(([lindex $delays 0] + [lindex $delays 1]) / 2.0, 1e-6)}]

    set parameters [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set parameters ratio$code [lindex $ratios $code]
    }
    dict set parameters bias_ratio $biasRatio
    for {set code 0} {$code < 32} {incr code} {
        dict set parameters coupling$code [expr {$overlapFarads / [lindex $capacitances $code]}]
    }
    for {set code 0} {$code < 32} {incr code} {
        dict set parameters tau_sense$code [lindex $taus $code]
    }
    dict for {name value} $stage {
        dict set parameters $name $value
    }
    dict set parameters current_n [expr {$lowSpeed * [dict get $fixed cap_n0]}]
    dict set parameters v_drain $drainVolt
    dict set parameters speed_rail $lowRail
    dict set parameters speed_volt $speedVolt
    dict set parameters tap_ratio $tapRatio
    dict set parameters tau_chain [expr {$chainDelay / log(2.0 * $tapRatio)}]
    dict for {name value} $fixed {
        dict set parameters $name $value
    }
    return [dict create parameters $parameters trips $trips residual $residual \
        points [llength $near] set_times $setTimes chain_delays $delays \
        gate_farads $gateFarads overlap_farads $overlapFarads drain_volts $drainVolts \
        stage_frequency $stageFrequency]
}

# A .model card for the parameters.
proc ::brw::model::card {parameters} {
    set lines [list "* bootrailwatch model parameters, written by the model fit" \
        ".model brw_model bootrailwatch"]
    dict for {name value} $parameters {
        lappend lines [format "+ %-10s = %.8g" $name $value]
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
