# ----------------------------------------------------------------------------
# temperature.tcl  slow falling trip over temperature, 27 C code
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

set temperatures {0 15 27 40 55 70}

set folder [::brw::bench::folder]
set channel [open [::brw::bench::setting header]]
set header [read $channel]
close $channel
if {[regexp -all -line {^\.temp\s} $header] != 1} {
    error "[::brw::bench::setting header] does not hold exactly one .temp line"
}

set code [::brw::bench::trimmedCode]

# ----------------------------------------------------------------------------
# Trip at each temperature
# ----------------------------------------------------------------------------

# The library's transient refuses a run that is not at SIGNOFF_TEMP, and the
# header's own .temp line sets the analysis. Each temperature therefore gets
# a copy of the header with its own .temp, in a folder of its own, and the
# environment points at it.
foreach temperature $temperatures {
    set place [file join $folder temp$temperature]
    file mkdir $place
    set path [file join $place header.spice]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^\.temp\s.*$} $header ".temp $temperature"]
    close $channel

    set ::env(SIGNOFF_HEADER) $path
    set ::env(SIGNOFF_TEMP)   $temperature
    set ::env(SIGNOFF_DIR)    $place
    ::brw::bench::figure trip_${temperature}c_v [format %.4f [::brw::bench::slowTrip $code]]
}
