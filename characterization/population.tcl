# ----------------------------------------------------------------------------
# population.tcl  production trim on the model over a mismatch population
# ----------------------------------------------------------------------------
#
# Usage: tclsh characterization/population.tcl SPREAD ?MISMATCH?
#
# MISMATCH lists the transistors' mismatch run as lines "sample code trip",
# with the sample "nominal" first. Where it is given, the offset spread is
# fitted from it and written to SPREAD; otherwise SPREAD is read.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_model 1.0

lassign $argv spreadPath mismatchPath
set folder  [::brw::bench::folder]
set corner  [::brw::bench::setting corner]
set samples 1000
set seed    1
set limits  {1.42 1.48}

# the trimmed trip is read on a slow ramp from this far above the trim rail
set window {1.30 1.55}

if {abs([::brw::bench::setting temp] - 27.0) > 0.01} {
    error "the population runs at the trim temperature, 27 C, not [::brw::bench::setting temp] C"
}

# ----------------------------------------------------------------------------
# Model at the corner's process and 27 C
# ----------------------------------------------------------------------------

set fit [::brw::model::fit 27]
set parameters [dict get $fit parameters]
set card [::brw::model::writeCard $folder/brw_model.spice $parameters]

set header [::brw::model::header 27]

# ----------------------------------------------------------------------------
# Offset spread from the transistors' mismatch run
# ----------------------------------------------------------------------------

# Mean and sample standard deviation, 0 for a single value.
proc meanSigma {values} {
    set count [llength $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]]
}

# A sample's offset is the sense shift that puts the model's balance at that
# sample's trip and code, less the same for the nominal part, so the model's
# lag on the slow ramp cancels.
proc senseOffset {parameters code trip} {
    set ut [::brw::model::thermalVoltage 27]
    set stage [dict filter $parameters key vt_n slope_n vt_p slope_p log_ratio]
    set vsg [expr {(1.0 - [dict get $parameters bias_ratio]) * $trip}]
    return [expr {[dict get $parameters ratio$code] * $trip - [::brw::fit::balance $stage $vsg $ut]}]
}

# Lines "name code trip", the nominal part first; any other line is an error.
proc mismatchRows {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    foreach line $lines {
        if {![regexp {^(\S+) ([0-9]+) ([0-9]*\.[0-9]+)$} $line -> name code trip] || $code > 31} {
            error "$path: unread line \"$line\""
        }
        lappend rows [list $name $code $trip]
    }
    if {[lindex $rows 0 0] ne "nominal"} {
        error "$path: the first line must be the nominal part"
    }
    return $rows
}

if {$mismatchPath ne {}} {
    set rows [mismatchRows $mismatchPath]
    lassign [lindex $rows 0] - nominalCode nominalTrip
    set reference [senseOffset $parameters $nominalCode $nominalTrip]
    set offsets {}
    foreach row [lrange $rows 1 end] {
        lassign $row - code trip
        lappend offsets [expr {[senseOffset $parameters $code $trip] - $reference}]
    }
    set count [llength $offsets]
    if {$count < 10} {
        error "$mismatchPath holds $count samples, too few for a spread"
    }
    lassign [meanSigma $offsets] mean sigma
    set channel [open $spreadPath w]
    puts $channel "samples $count"
    puts $channel "mean_v $mean"
    puts $channel "sigma_v $sigma"
    close $channel
}
set channel [open $spreadPath]
set spread [read $channel]
close $channel
if {![regexp -line {^sigma_v (\S+)$} $spread -> sigma] || ![string is double -strict $sigma] || $sigma <= 0} {
    error "$spreadPath holds no spread"
}

# ----------------------------------------------------------------------------
# Population
# ----------------------------------------------------------------------------

# Gaussian offsets from Tcl's seeded generator, by Box and Muller.
expr {srand($seed)}
proc gaussian {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    return [expr {$radius * cos(2.0 * acos(-1.0) * rand())}]
}

set osdi [::brw::model::osdi]
set histogram [dict create]
set trips {}
set untrimmed {}
set failed {}
set outside 0
set ties 0
for {set part 1} {$part <= $samples} {incr part} {
    set offset [expr {$sigma * [gaussian]}]
    ::brw::bench::useModel $osdi $card $header $offset
    if {[catch {::brw::bench::trimCode} search]} {
        if {[regexp {^(every code sets the flag|no code sets the flag)$} $search]} {
            lappend untrimmed [list $part $offset $search]
        } else {
            lappend failed [list $part $offset $search]
        }
        continue
    }
    set code [dict get $search code]
    dict incr histogram $code
    incr ties [dict get $search tie]
    if {[catch {::brw::bench::slowTrip $code $window} trip]} {
        lappend failed [list $part $offset "trip at code $code: $trip"]
        continue
    }
    lappend trips $trip
    if {$trip < [lindex $limits 0] || $trip > [lindex $limits 1]} {
        incr outside
    }
}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set trimmed [llength $trips]
set lines [list "corner $corner" "samples $samples" "seed $seed" "sigma_mv [format %.3f [expr {$sigma * 1e3}]]" \
    "trimmed $trimmed" "untrimmable [llength $untrimmed]" "failed [llength $failed]" "ties $ties" \
    "outside_limits $outside"]
if {$trimmed} {
    lassign [meanSigma $trips] mean spread
    lappend lines "trip_mean_v [format %.4f $mean]" \
        "trip_sigma_mv [format %.2f [expr {$spread * 1e3}]]" \
        "trip_min_v [format %.4f [tcl::mathfunc::min {*}$trips]]" \
        "trip_max_v [format %.4f [tcl::mathfunc::max {*}$trips]]"
}
foreach code [lsort -integer [dict keys $histogram]] {
    lappend lines "code $code [dict get $histogram $code]"
}
foreach {kind parts} [list untrimmable $untrimmed failed $failed] {
    foreach failure $parts {
        lassign $failure part offset reason
        lappend lines "$kind $part [format %+.2f [expr {$offset * 1e3}]] mV: [lindex [split $reason \n] 0]"
    }
}
set channel [open $folder/result.txt w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
