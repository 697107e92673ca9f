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
    variable maxStep    50e-6
    variable rampStep   200e-6
    variable stepWait   3e-3
    variable tolerance  0.001
    variable dcStep     4e-3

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
        "vsupply supply 0 [pwl $rail]" \
        "rsupply supply vdd $railOhms" \
        "vclear clearsource 0 [pwl $clear]" \
        "rclear clearsource clear $clearOhms"]
    for {set bit 0} {$bit < 5} {incr bit} {
        set points {}
        foreach {time level} $rail {
            lappend points $time [expr {(($code >> $bit) & 1) * $level}]
        }
        lappend lines "vtrim$bit trimsource$bit 0 [pwl $points]" \
            "rtrim$bit trimsource$bit trim$bit $trimOhms"
    }
    lappend lines "" \
        "* macro and flag load" \
        "vlogic logic 0 [pwl $rail]" \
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

# The production search at 27 C, whatever the corner's temperature.
proc ::brw::bench::trimCode {} {
    variable trimTemp
    set tester [openTester trim $trimTemp]
    try {
        set result [::brw::trim::searchDict $tester]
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

# Slow falling trip: armed at the top of the window, the rail falls at
# 1 mV/ms and the rail is read where the flag crosses half of it. The
# transient pauses at the end of the clear to check that the part is armed,
# then stops once the flag is well up.
proc ::brw::bench::slowTrip {code {range {}}} {
    variable window
    variable fallRate
    variable rampStep
    if {$range eq {}} {
        set range $window
    }
    lassign $range floor top
    set start  [armed $top]
    set begin  [dict get $start end]
    set finish [expr {$begin + ($top - $floor) / $fallRate}]
    set supply [list {*}[dict get $start supply] $begin $top $finish $floor]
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

# Nodesets of the armed core inside the macro, as node and level pairs: its
# tap string on its ratios of vlatch. Every node starts from its share of the
# rail, so that each sweep opens on or next to its solution.
proc ::brw::bench::armedNodes {high} {
    set armed [list vlatch $high vshift $high n0 $high trip 0 b4 [expr {0.95 * $high}] \
        xshifter_b1 0 xshifter_b2 [expr {0.75 * $high}] xshifter_b3 0 \
        xrestorer_mid $high xrestorer_tripb $high xrestorer_x1 0 flag 0]
    foreach {tap unit} {t3 15 t4 17 t5 19} {
        lappend armed $tap [expr {$unit * $high / 20.0}]
    }
    foreach unit {1 2 3 4 5 6 7 8 9 10 11 12 13 14 16 18} {
        lappend armed xlatch_s$unit [expr {$unit * $high / 20.0}]
    }
    return $armed
}

# The rail falls from high to low. The trip is where n0 falls through half
# of vlatch, which is the rail while clear holds the latch armed. n0 moves
# smoothly there, while just past it the chain flips within one step and
# Newton can settle on a false solution with bias off its ratio.
proc ::brw::bench::sweep {code high low} {
    variable root
    variable dcStep
    set folder [folder]
    set ratios [stringRatios]
    set lines [list "* divider code $code" \
        ".include [setting header]" \
        ".include [setting netlist]" \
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
    foreach {node level} [armedNodes $high] {
        lappend lines [format ".nodeset v(xmacro.xcore.%s)=%.6f" $node $level]
    }
    lappend lines ".control" \
        "dc vsupply $high $low -$dcStep" \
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

    set output [batch $path]
    set fallback [string match "*Transient op*" $output]
    if {[value $output above] <= 0} {
        return [list high $fallback]
    }
    if {[value $output below] >= 0} {
        return [list low $fallback]
    }
    return [list [value $output crossing] $fallback]
}

# A trip outside the window moves the window 100 mV its way, three times at
# most, so that a large or negative step is measured and not lost.
proc ::brw::bench::windowed {code high low} {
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
# than 0.2 mV stops the bench. The variable named by fellBack is set to 1
# where that happened.
proc ::brw::bench::dcTrip {code high low {fellBack {}}} {
    if {$fellBack ne {}} {
        upvar 1 $fellBack fallen
        set fallen 0
    }
    lassign [windowed $code $high $low] first fallback high
    if {!$fallback} {
        return $first
    }
    lassign [windowed $code [format %.4f [expr {$high + 0.008}]] $low] second
    if {abs($second - $first) > 0.2e-3} {
        error "code $code fell back to a transient operating point and its two sweeps disagree: $first V and $second V"
    }
    set fallen 1
    return $first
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
