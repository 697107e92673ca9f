# ----------------------------------------------------------------------------
# threshold_form.tcl  trip of the two threshold forms over temperature
# ----------------------------------------------------------------------------
#
# Form A is the load gate held below its source: the load's source is on
# the rail and its gate on half the rail. Form B is the load gate on its
# own source, with a divider whose lower section leaks with a lower
# activation energy. Both use an ideal divider ratio for sense, so that the
# figures belong to the input stage and the divider alone.

set root   [file dirname [file dirname [file normalize [info script]]]]
set models $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set folder $root/build/threshold_form
file mkdir $folder

set corners      {tt sf fs}
set temperatures {0 27 70}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Form A at the sense ratio that gives about 1.45 V at tt and 27 C.
set formA {
vrail rail 0 1.45
esense sense 0 rail 0 0.1066
ebias  bias  0 rail 0 0.5
xn n0 sense 0 0 sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=48.58 ps=73.16
xp n0 bias rail rail sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
}

# Form B: switching point of the plain stage, and the unit currents of the
# two divider sections (pfet_01v8 above, pfet_01v8_lvt below).
set formB {
vrail rail 0 1.8
vsense sense 0 0.2
xn n0 sense 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp n0 rail rail rail sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vupper upper 0 0.05
xupper 0 upper upper upper sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vlower lower 0 0.05
xlower 0 lower lower lower sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
}

proc run {name corner temperature body control} {
    global models folder
    set path $folder/$name.$corner.$temperature.spice
    set channel [open $path w]
    puts $channel "* threshold form $name, $corner, $temperature C"
    puts $channel ".lib $models $corner"
    puts $channel ".option gmin=1e-15 abstol=1e-15"
    puts $channel ".temp $temperature"
    puts $channel $body
    puts $channel ".control\n$control\n.endc\n.end"
    close $channel
    set log [exec ngspice -b $path 2>@1]
    if {[regexp -line {^\s*(Error|ERROR).*} $log bad]} {
        error "$path: $bad"
    }
    return $log
}

proc number {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no $name in the log"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

puts [format "%-6s %-6s %8s %10s %10s %10s" form corner temp trip_v vsw_v ratio]
foreach corner $corners {
    foreach temperature $temperatures {
        set log [run formA $corner $temperature $formA {
dc vrail 0.9 2.2 0.002
let half = v(rail) / 2
meas dc trip when v(n0)=half cross=1
}]
        set tripA [number $log trip]
        puts [format "%-6s %-6s %8s %10.4f %10s %10s" A $corner $temperature $tripA - -]

        set log [run formB $corner $temperature $formB {
dc vsense 0 0.6 0.001
meas dc vsw when v(n0)=0.9 cross=1
op
let ratio = i(vlower) / i(vupper)
print ratio
}]
        set vsw [number $log vsw]
        set ratio [number $log ratio]
        dict set formBFigures $corner $temperature [list $vsw $ratio]
        puts [format "%-6s %-6s %8s %10s %10.4f %10.4g" B $corner $temperature - $vsw $ratio]
    }
}

# ----------------------------------------------------------------------------
# Form B trip
# ----------------------------------------------------------------------------

# The divider's sections carry one current, so the sense ratio is
# k = Rlower / (Rupper + Rlower) with R inverse to the unit current. The
# section sizes are set so that the trip at tt and 27 C is 1.45 V.
lassign [dict get $formBFigures tt 27] vsw27 ratio27
set kWanted [expr {$vsw27 / 1.45}]
set sizes [expr {$kWanted / (1.0 - $kWanted) * $ratio27}]
puts ""
puts [format "%-6s %-6s %8s %10s" form corner temp trip_v]
foreach corner $corners {
    foreach temperature $temperatures {
        lassign [dict get $formBFigures $corner $temperature] vsw ratio
        set lowerOverUpper [expr {$sizes / $ratio}]
        set k [expr {$lowerOverUpper / (1.0 + $lowerOverUpper)}]
        puts [format "%-6s %-6s %8s %10.4f" B $corner $temperature [expr {$vsw / $k}]]
    }
}
