# ----------------------------------------------------------------------------
# taps.tcl  tap levels loaded by the core against unloaded strings
# ----------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] trim]
package require brw_bench 1.0

set rail [::brw::bench::setting vdd]
set code 13
set nodes {
    sense xmacro.sense
    bias  xmacro.bias
    t3    xmacro.xcore.t3
    t4    xmacro.xcore.t4
    t5    xmacro.xcore.t5
}

# ----------------------------------------------------------------------------
# Loaded: the whole macro, armed
# ----------------------------------------------------------------------------

set control [list op]
foreach {name node} $nodes {
    lappend control "let loaded_$name = v($node)" "print loaded_$name"
}
set log [::brw::bench::transient taps_loaded [list 0 $rail] [list 0 $rail] $code $control all]

# ----------------------------------------------------------------------------
# Unloaded: divider and latch alone
# ----------------------------------------------------------------------------

# The same deck with the core replaced by its latch, whose trip input is
# held low, so the strings carry no load but their own.
set folder [::brw::bench::folder]
set channel [open $folder/taps_loaded.spice]
set text [read $channel]
close $channel
set text [string map [list \
    "xmacro vdd 0 trim4 trim3 trim2 trim1 trim0 clear flag bootrailwatch" \
    "xdivider vdd 0 trim4 trim3 trim2 trim1 trim0 sense bias brw_divider\nxlatch 0 vdd 0 vlatch vshift t3 t4 t5 brw_latch\nrflag flag 0 1meg" \
    "taps_loaded" "taps_unloaded"] $text]
foreach {name node} $nodes {
    set text [string map [list "v($node)" "v([lindex [split $node .] end])"] $text]
}
set channel [open $folder/taps_unloaded.spice w]
puts -nonewline $channel $text
close $channel
set reference [exec ngspice -b $folder/taps_unloaded.spice 2>@1]

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

puts [format "%-6s %10s %10s %10s" tap loaded_v unloaded_v error_mv]
foreach {name node} $nodes {
    set loaded [::brw::bench::value $log loaded_$name]
    set unloaded [::brw::bench::value $reference loaded_$name]
    puts [format "%-6s %10.5f %10.5f %10.3f" $name $loaded $unloaded [expr {($loaded - $unloaded) * 1e3}]]
}
