# ----------------------------------------------------------------------------
# bench.tcl  decks, tester and transients for the command benches
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide brw_bench 1.0
package require brw_trim 1.0

namespace eval ::brw::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # source impedances and edges of the test fixture
    variable fixture {
        trimOhms   1k
        clearOhms  1k
        railOhms   1
        edge       1e-9
        loadFarads 20f
    }

    # power-up, clear and trip measurement
    variable ramp       100e-6
    variable clearWidth 5e-3
    variable trimTemp   27
    variable window     {1.10 1.80}
    variable fallRate   1.0
    variable dropRate   1000.0
    variable maxStep    50e-6
    variable rampStep   200e-6
    variable rampSettle 0.3
    variable stepWait   3e-3
    variable tolerance  0.001
    variable approach   {10e-6 1e-6}

    # The step probe's window starts at the dip of the specification. A far
    # deeper step sets the flag later at the slow cold corner, because the
    # input stage's current falls with the rail, so 1.10 V can read clear.
    variable stepWindow {1.25 1.80}

    # the transistors, or a dict of the model's files
    variable macro {}

    variable numberForm {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

proc ::brw::bench::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq {}} {
        error "$key is not set"
    }
    return $::env($key)
}

proc ::brw::bench::folder {} {
    set folder [setting dir]
    file mkdir $folder
    return $folder
}

proc ::brw::bench::figure {name value} {
    puts [format "%-24s = %s" $name $value]
    flush stdout
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# A PWL source text from a list of time and level pairs.
proc ::brw::bench::pwl {points} {
    return "pwl([join $points { }])"
}

# The same pairs with breakpoints 10 us and 1 us before every edge that ends
# a level held longer than that. Gear integration that jumps from a long
# step onto a fast edge can land the first stage on its other state, and
# the breakpoints bring the step down first.
proc ::brw::bench::approached {points} {
    variable approach
    set times  [lmap {time level} $points {set time}]
    set levels [lmap {time level} $points {set level}]
    set result {}
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        set level [lindex $levels $index]
        if {$index > 0 && $index + 1 < $count && [lindex $levels $index+1] != $level
                && [lindex $levels $index-1] == $level} {
            foreach lead $approach {
                set at [expr {$time - $lead}]
                if {$at > [lindex $times $index-1] + 1e-12} {
                    lappend result [format %.12g $at] $level
                }
            }
        }
        lappend result $time $level
    }
    return $result
}

# The macro under test: its transistors, or the Verilog-A model with a
# parameter card, as set by useModel.
proc ::brw::bench::useModel {osdi card header {offset 0.0}} {
    variable macro
    foreach path [list $osdi $card $header] {
        if {![file readable $path]} {
            error "model file $path is missing"
        }
    }
    set macro [dict create osdi $osdi card $card header $header offset $offset]
}

proc ::brw::bench::useTransistors {} {
    variable macro
    set macro {}
}

# Lines that load the macro, and its instance with the flag load: the
# logic's inverter and the wiring on transistors, the wiring alone on the
# model, which loads the kit's devices nowhere.
proc ::brw::bench::macroLines {} {
    variable root
    variable macro
    variable fixture
    set loadFarads [dict get $fixture loadFarads]
    if {$macro eq {}} {
        return [list \
            [list ".include [setting header]" ".include [setting netlist]" ".include $root/spice/bootrailwatch.spice"] \
            [list "xmacro vdd 0 trim4 trim3 trim2 trim1 trim0 clear flag bootrailwatch" \
                "xload flag 0 0 logic logic flagload sky130_fd_sc_hd__inv_2" \
                "cload flag 0 $loadFarads"]]
    }
    dict with macro {}
    return [list \
        [list ".control" "pre_osdi $osdi" ".endc" ".include $header" ".include $card"] \
        [list "nmacro vdd 0 trim4 trim3 trim2 trim1 trim0 clear flag brw_model offset=$offset" \
            "rlogic logic 0 1meg" \
            "cload flag 0 $loadFarads"]]
}

# The macro with its fixture. rail, clear and each trim bit are PWL point
# lists; a trim bit follows the rail when set.
proc ::brw::bench::deck {path title rail clear code {saves {v(flag)}}} {
    variable fixture
    dict with fixture {}
    lassign [macroLines] loads instance

    set lines [list "* $title" {*}$loads \
        "" \
        "* supply, clear and trim" \
        "vsupply supply 0 [pwl [approached $rail]]" \
        "rsupply supply vdd $railOhms" \
        "vclear clearsource 0 [pwl [approached $clear]]" \
        "rclear clearsource clear $clearOhms"]
    for {set bit 0} {$bit < 5} {incr bit} {
        set points {}
        foreach {time level} $rail {
            lappend points $time [expr {(($code >> $bit) & 1) * $level}]
        }
        lappend lines "vtrim$bit trimsource$bit 0 [pwl [approached $points]]" \
            "rtrim$bit trimsource$bit trim$bit $trimOhms"
    }
    lappend lines "" \
        "* macro and flag load" \
        "vlogic logic 0 [pwl [approached $rail]]" \
        {*}$instance \
        ".save [join $saves { }]" \
        ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Divider ratios
# ----------------------------------------------------------------------------

# The share of the rail at each node of the divider's string, from the
# units' widths: a unit's drop is taken as inverse to its width. The units
# are the lvt pfets whose gate, source and body share one node.
proc ::brw::bench::unitRatios {netlist} {
    set inside 0
    set above [dict create]
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\.subckt\s+brw_divider\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
        if {$inside && [regexp -nocase {^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__pfet_01v8_lvt\s.*\mw=([0-9.eE+-]+)} $line -> drain gate source body width]} {
            if {$gate ne $source || $gate ne $body} {
                continue
            }
            if {[dict exists $above $drain]} {
                error "two units hang from node $drain"
            }
            dict set above $drain [list $gate [expr {1.0 / $width}]]
        }
    }
    if {![dict exists $above vss]} {
        error "no divider unit starts at vss"
    }
    set node vss
    set total 0.0
    set chain {}
    while {$node ne "vdd"} {
        if {![dict exists $above $node]} {
            error "the string breaks off at node $node"
        }
        lassign [dict get $above $node] node resistance
        set total [expr {$total + $resistance}]
        lappend chain $node $total
    }
    set ratios [dict create]
    foreach {node sum} $chain {
        if {$node ne "vdd"} {
            dict set ratios $node [expr {$sum / $total}]
        }
    }
    return $ratios
}

# ----------------------------------------------------------------------------
# Trim tester
# ----------------------------------------------------------------------------

# The tester runs at the temperature given, and sets it in its own deck only
# where the header's temperature differs.
proc ::brw::bench::openTester {name temperature} {
    variable root
    set folder [folder]
    set path [deck $folder/$name.spice "trim probes" {0 0} {0 0} 0]
    set override [expr {abs($temperature - [setting temp]) > 0.01}]
    set command [list | [info nameofexecutable] $root/sim/tester.tcl $path $folder/$name.log \
        -temp $temperature -settemp $override 2>@1]
    set channel [open $command r+]
    fconfigure $channel -buffering line
    return $channel
}

proc ::brw::bench::closeTester {channel} {
    catch {puts $channel bye}
    close $channel
}

# The production search at 27 C, whatever the corner's temperature. Where
# rereads is above zero, the found code and the one below are then read
# that many more times each, in turn, on the same part; the result gains
# their reads under the key reads.
proc ::brw::bench::trimCode {{rereads 0}} {
    variable trimTemp
    set tester [openTester trim $trimTemp]
    try {
        set result [::brw::trim::searchDict $tester]
        if {$rereads > 0} {
            set code [dict get $result code]
            set codes [lrepeat $rereads $code [expr {$code - 1}]]
            dict set result reads [::brw::trim::reads $tester $codes]
        }
    } on error {message options} {
        # A tester that stopped on an error exits non-zero, and that close
        # must not hide the error.
        catch {closeTester $tester}
        return -options $options $message
    }
    closeTester $tester
    return $result
}

# The 27 C code, printed as a figure of the bench.
proc ::brw::bench::trimmedCode {} {
    set code [dict get [trimCode] code]
    figure code $code
    return $code
}

# ----------------------------------------------------------------------------
# Armed start
# ----------------------------------------------------------------------------

# Supply and clear points of a power-up to the rail and one clear, with the
# time at which the clear has ended. The clear is the trim's own unless a
# width is given.
proc ::brw::bench::armed {rail {width {}}} {
    variable ramp
    variable clearWidth
    variable fixture
    if {$width eq {}} {
        set width $clearWidth
    }
    set edge [dict get $fixture edge]
    set up   [format %.12g $ramp]
    set rise [format %.12g [expr {$ramp + $edge}]]
    set fall [format %.12g [expr {$rise + $width}]]
    set end  [format %.12g [expr {$fall + $edge}]]
    return [dict create supply [list 0 0 $up $rail] \
        clear [list 0 0 $up 0 $rise $rail $fall $rail $end 0] end $end]
}

# ----------------------------------------------------------------------------
# Falling trip
# ----------------------------------------------------------------------------

# Slow falling trip: armed at the top of the window and held there 300 ms,
# or the hold given, the rail falls at 1 mV/ms and the rail is read where
# the flag crosses half of it. The divider's ratio moves from its
# capacitors' to its string's over hundreds of milliseconds after power-up
# at the slow-p corners, and the hold reads a settled part. Given a rail
# to arm at above the top, the part powers up and is cleared there, as in
# use, and after the hold the rail falls to the top at 1 mV/us; the divider
# is settled to its ratio within 1 ms of such a step (brw_divider's rows).
# The transient pauses before the ramp to check that the part is armed,
# then stops once the flag is well up.
proc ::brw::bench::slowTrip {code {range {}} {hold {}} {arm {}}} {
    variable window
    variable fallRate
    variable dropRate
    variable rampStep
    variable rampSettle
    if {$range eq {}} {
        set range $window
    }
    if {$hold eq {}} {
        set hold $rampSettle
    }
    lassign $range floor top
    if {$arm eq {} || $arm < $top} {
        set arm $top
    }
    set start  [armed $arm]
    set held   [expr {[dict get $start end] + $hold}]
    set begin  [expr {$held + ($arm - $top) / $dropRate}]
    set finish [expr {$begin + ($top - $floor) / $fallRate}]
    set supply [dict get $start supply]
    if {$arm > $top} {
        lappend supply $held $arm
    }
    lappend supply $begin $top $finish $floor
    set control [list \
        "stop when time > $begin" \
        [tran $finish $rampStep] \
        "let armed_flag_v = v(flag)\[length(v(flag)) - 1\]" \
        "print armed_flag_v" \
        "delete all" \
        "stop when v(flag) > [expr {0.9 * $floor}]" \
        "resume" \
        "let half = v(vdd) / 2" \
        "meas tran trip_v find v(vdd) when v(flag)=half rise=1 from=$begin"]
    set log [transient slow $supply [dict get $start clear] $code $control {v(flag) v(vdd)}]

    if {[value $log armed_flag_v] > 0.1 * $top} {
        error "flag set after the clear at $top V, trip is above the window"
    }
    set trip [valueOrNone $log trip_v]
    if {$trip eq {}} {
        error "flag clear at $floor V, trip is below the window"
    }
    if {$trip > $top - 0.5e-3} {
        error "flag set at once at $top V, trip is above the window"
    }
    return $trip
}

# Falling trip read a fixed wait after a step from the armed state, bisected
# at the header's temperature.
proc ::brw::bench::stepTrip {code} {
    variable stepWindow
    variable tolerance
    variable clearWidth
    variable stepWait
    set tester [openTester step [setting temp]]
    try {
        set trip [::brw::trim::bisect $tester $code {*}$stepWindow -arm [lindex $stepWindow 1] \
            -clear $clearWidth -wait $stepWait -tolerance $tolerance]
    } on error {message options} {
        catch {closeTester $tester}
        return -options $options $message
    }
    closeTester $tester
    return $trip
}

# ----------------------------------------------------------------------------
# DC trip
# ----------------------------------------------------------------------------

# The string's node ratios from the netlist's unit widths, read once.
proc ::brw::bench::stringRatios {} {
    variable ratios
    if {![info exists ratios]} {
        set channel [open [setting netlist]]
        set ratios [unitRatios [read $channel]]
        close $channel
    }
    return $ratios
}

# Nodesets of the armed core inside the macro, as node and level pairs. The
# leaves' own nets are given under the schematic's name (xshifter.b2) and
# the extraction's (xshifter_b2), so the same deck serves both; ngspice
# warns of and skips the name that the netlist lacks. Every node starts from
# its share of the rail, so that each sweep opens on or next to the armed
# solution.
proc ::brw::bench::armedNodes {high} {
    set armed [list vlatch $high vshift $high n0 $high trip 0 b1 0 b4 [expr {0.95 * $high}] \
        clearb $high flag 0]
    foreach {tap unit} {t3 15 t4 17 t5 19 s8 8} {
        lappend armed $tap [expr {$unit * $high / 20.0}]
    }
    set inner [list xinput/nc [expr {0.2 * $high}] xinput/y 0 \
        xshifter/b2 [expr {0.75 * $high}] xshifter/b3 0 \
        xrestorer/mid $high xrestorer/tripb $high xrestorer/x1 0 \
        xpoweron/armed $high xpoweron/held [expr {0.98 * $high}] xpoweron/disarm 0.02 \
        xpoweron/mid 0.02 xpoweron/foot 0.02 xpoweron/rearm 0.1]
    foreach unit {1 2 3 4 5 6 7 9 10 11 12 13 14 16 18} {
        lappend inner xlatch/s$unit [expr {$unit * $high / 20.0}]
    }
    foreach {path level} $inner {
        lappend armed [string map {/ .} $path] $level [string map {/ _} $path] $level
    }
    return $armed
}

# A deck of the armed macro in DC with clear low, so that the first stage's
# feedback is live, as in use, opened at the rail high with the given
# control lines. The flag load runs from its own logic rail, so the supply
# current is the macro's alone.
proc ::brw::bench::armedDeck {name code high control} {
    variable root
    set folder [folder]
    set lines [list "* armed macro in DC, code $code" \
        ".include [setting header]" \
        ".include [setting netlist]" \
        ".include $root/spice/bootrailwatch.spice" \
        "" \
        "* fixture: clear held low, each set trim bit on the swept rail through 1 kohm" \
        "vsupply supply 0 dc $high" \
        "rsupply supply vdd 1" \
        "rclear clear 0 1k"]
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend lines "rtrim$bit supply trim$bit 1k"
        } else {
            lappend lines "rtrim$bit trim$bit 0 1k"
        }
    }
    lappend lines \
        "xmacro vdd 0 trim4 trim3 trim2 trim1 trim0 clear flag bootrailwatch" \
        "vlogic logic 0 dc $high" \
        "xload flag 0 0 logic logic flagload sky130_fd_sc_hd__inv_2" \
        "cload flag 0 20f" \
        "" \
        "* KLU takes each point in half the time of the default solver" \
        ".options klu" \
        ""
    dict for {node ratio} [stringRatios] {
        set net [expr {$node eq "bias" ? "xmacro.bias" : "xmacro.xdivider.$node"}]
        lappend lines [format ".nodeset v(%s)=%.6f" $net [expr {$ratio * $high}]]
    }
    foreach {node level} [armedNodes $high] {
        lappend lines [format ".nodeset v(xmacro.xcore.%s)=%.6f" $node $level]
    }
    lappend lines ".control" "set wr_singlescale" {*}$control ".endc" ".end"
    set path $folder/$name.spice
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [batch $path]
}

# The vectors of one armed sweep, in the column order that readRows takes.
proc ::brw::bench::sweepColumns {} {
    return "-i(vsupply) v(xmacro.xcore.n0) v(xmacro.xcore.vlatch) v(xmacro.xcore.trip)"
}

# One falling DC sweep of the armed macro. Returns one row per point: rail,
# supply current, n0, vlatch and trip.
proc ::brw::bench::armedRows {name code high low step} {
    set data [folder]/$name.dat
    armedDeck $name $code $high [list \
        "dc vsupply $high $low -$step" \
        "wrdata $data [sweepColumns]"]
    return [readRows $data 5]
}

# Rows of numbers from a wrdata file, each with the count of columns given;
# anything else is an error.
proc ::brw::bench::readRows {path columns} {
    variable numberForm
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split [string trim $text] \n] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "$path: unread line \"$line\""
        }
        foreach number $row {
            if {![regexp $numberForm $number]} {
                error "$path: unread line \"$line\""
            }
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# A row is armed while trip is low and vlatch is up.
proc ::brw::bench::armedRow {row} {
    lassign $row rail current n0 vlatch trip
    return [expr {$trip < 0.5 * $rail && $vlatch > 0.5 * $rail}]
}

# The index of the first latched row, or -1.
proc ::brw::bench::firstLatched {rows} {
    set index 0
    foreach row $rows {
        if {![armedRow $row]} {
            return $index
        }
        incr index
    }
    return -1
}

# The fold of the armed macro: the rail below which no armed DC solution is
# left, between high and low. A coarse sweep finds its first latched point,
# then a fine sweep from the armed point above it finds the fold to within
# the fine step. Where a sweep point fails to converge, ngspice solves it
# afresh and can land on the latched solution far above the fold, so a fine
# sweep that stays armed past the coarse sweep's latched point resumes the
# coarse sweep from its own end. A fresh solution close above the fold can
# land latched too, so a fine sweep that opens latched opens again twice as
# many coarse steps higher, up to sixteen, and where every one does, the
# fold is taken to the coarse step. Returns {fold rows}: the
# middle of the fine step where the armed solution ends, and every armed
# row seen; fold is high or low where the whole window is latched or armed.
proc ::brw::bench::armedFold {name code high low coarse fine} {
    set start $high
    set rows {}
    set retries 0
    for {set pass 0} {$pass < 8} {incr pass} {
        set sweep [armedRows $name.$pass $code $start $low $coarse]
        set latched [firstLatched $sweep]
        if {$latched < 0} {
            return [list low [concat $rows $sweep]]
        }
        if {$latched == 0 && $pass == 0} {
            return [list high {}]
        }
        lappend rows {*}[lrange $sweep 0 $latched-1]
        set below [lindex $sweep $latched 0]

        # fine sweep from the last armed coarse point, or higher
        foreach back {1 2 4 8 16} {
            set index [expr {[llength $rows] - $back}]
            if {$index < 0} {
                return [list high $rows]
            }
            set above [lindex $rows $index 0]
            set fineRows [armedRows $name.${pass}fine$back $code $above \
                [format %.6f [expr {$below - $fine}]] $fine]
            if {[firstLatched $fineRows] != 0} {
                break
            }
        }
        set fineLatched [firstLatched $fineRows]
        if {$fineLatched == 0} {
            set last [lindex $rows end 0]
            puts "code $code: every fine sweep above $below V opened latched, so the fold is taken to the coarse step"
            return [list [expr {($last + $below) / 2.0}] $rows]
        }
        set rows [concat [lrange $rows 0 $index-1] [lrange $fineRows 0 [expr {$fineLatched < 0 ? "end" : $fineLatched - 1}]]]
        if {$fineLatched > 0} {
            set last [lindex $fineRows $fineLatched-1 0]
            set first [lindex $fineRows $fineLatched 0]
            return [list [expr {($last + $first) / 2.0}] $rows]
        }
        set start [format %.6f [lindex $rows end 0]]
        if {$start <= $low} {
            return [list low $rows]
        }
    }
    error "code $code: eight sweeps dropped onto the latched solution between $high V and $low V and each was armed again"
}

# A slow trip outside the window moves the window by step volts its way,
# 100 mV unless given, three times at most, so that a large or negative
# step is measured and not lost.
proc ::brw::bench::windowedTrip {code high low {hold {}} {arm {}} {step 0.1}} {
    for {set try 0} {$try < 4} {incr try} {
        if {![catch {slowTrip $code [list $low $high] $hold $arm} trip]} {
            return $trip
        }
        if {[string match "*above the window*" $trip]} {
            set high [format %.4f [expr {$high + $step}]]
        } elseif {[string match "*below the window*" $trip]} {
            set low [format %.4f [expr {$low - $step}]]
        } else {
            error $trip $::errorInfo
        }
    }
    error "code $code did not trip between $low V and $high V"
}

# ----------------------------------------------------------------------------
# Transients
# ----------------------------------------------------------------------------

# The transient line of every deck. The largest step bounds the time to a
# read or a crossing in the quiet stretches between edges.
proc ::brw::bench::tran {finish {largest {}}} {
    variable maxStep
    if {$largest eq {}} {
        set largest $maxStep
    }
    return "tran 10u $finish 0 $largest"
}

# Runs a deck in batch mode with its own control lines and returns the log.
proc ::brw::bench::transient {name rail clear code control {saves {v(flag)}}} {
    set folder [folder]
    set path [deck $folder/$name.spice $name $rail $clear $code $saves]
    set text [read [set channel [open $path r]]]
    close $channel
    set at [string last "\n.end" $text]
    if {$at < 0 || [string trim [string range $text $at+5 end]] ne {}} {
        error "the deck $path has no closing .end line"
    }
    set text "[string range $text 0 $at]\n.control\n[join $control \n]\n.endc\n.end\n"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    set output [batch $path]
    if {![regexp {Doing analysis at TEMP = (\S+)} $output -> temperature]
            || abs($temperature - [setting temp]) > 0.01} {
        error "the transient of $name did not run at [setting temp] C, see [file rootname $path].log"
    }
    return $output
}

# Runs one deck in batch mode beside its log, PATH with .log for .spice, and
# returns the log, or an error where ngspice failed or the log has a fault.
proc ::brw::bench::batch {path} {
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path >& $log}]} {
        error "ngspice failed on $path, see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set bad [spiceFault $output]
    if {$bad ne {}} {
        error "ngspice: $bad in $log"
    }
    return $output
}

# The first line of an ngspice log that makes its results worthless, or {}.
# A failed measure is reported by its missing value, not here.
proc ::brw::bench::spiceFault {output} {
    set pattern {^\s*(Error|ERROR|Fatal)(?!: measure).*|.*[Tt]imestep too small.*|.*simulation(\(s\))? aborted.*|.*no such vector.*}
    if {[regexp -line $pattern $output bad]} {
        return [string trim $bad]
    }
    return {}
}

# One value printed by a measure or print line, or an error. Tcl reads nan
# and inf as doubles, so the number's form is checked instead.
proc ::brw::bench::value {output name} {
    set number [valueOrNone $output $name]
    if {$number eq {}} {
        error "no value of $name in the ngspice log"
    }
    return $number
}

# The same, or {} where the measure failed.
proc ::brw::bench::valueOrNone {output name} {
    variable numberForm
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $output -> number] && [regexp $numberForm $number]} {
        return $number
    }
    return {}
}
