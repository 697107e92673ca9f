# ----------------------------------------------------------------------------
# common.tcl  helpers of the characterisation runs
# ----------------------------------------------------------------------------

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require brw_bench 1.0

proc stamp {seconds} {
    return [format %.12g $seconds]
}

# Errors unless the flag reads clear at the end of the power-up clear.
proc checkArmed {log level name} {
    if {[::brw::bench::value $log armed_flag_v] > 0.1 * $level} {
        error "the flag was set at the end of the clear in $name"
    }
}
