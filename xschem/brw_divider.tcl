# ----------------------------------------------------------------------------
# brw_divider.tcl  writes brw_divider.sch from brw_divider.sizes
# ----------------------------------------------------------------------------
#
# Usage: tclsh brw_divider.tcl SIZES SCHEMATIC

lassign $argv sizesFile schematicFile

# ----------------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------------

set units {}
set mims  {}
set notes {}
set channel [open $sizesFile r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    switch -exact -- [lindex $words 0] {
        unit    {lappend units [lrange $words 1 end]}
        mim     {lappend mims [lrange $words 1 end]}
        default {error "$sizesFile: unknown line \"$line\""}
    }
}
close $channel

# ----------------------------------------------------------------------------
# Schematic text
# ----------------------------------------------------------------------------

set out {}
set labelCount 0

proc emit {text} {
    global out
    append out $text \n
}

proc label {x y net} {
    global labelCount
    incr labelCount
    emit "C {devices/lab_pin.sym} $x $y 0 0 {name=l$labelCount sig_type=std_logic lab=$net}"
}

proc mos {symbol name x y w l d g s b} {
    set model [file rootname [file tail $symbol]]
    emit "C {$symbol} $x $y 0 0 {name=$name
W=$w
L=$l
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=$model
spiceprefix=X
}"
    # pin offsets of the kit symbols: gate left, body right, source up for pfet
    if {[string match *pfet* $symbol]} {
        label [expr {$x + 20}] [expr {$y + 30}] $d
        label [expr {$x + 20}] [expr {$y - 30}] $s
    } else {
        label [expr {$x + 20}] [expr {$y - 30}] $d
        label [expr {$x + 20}] [expr {$y + 30}] $s
    }
    label [expr {$x - 20}] $y $g
    label [expr {$x + 20}] $y $b
}

proc capacitor {name x y value top bottom} {
    emit "C {devices/capa.sym} $x $y 0 0 {name=$name
m=1
value=$value}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
}

proc mim {name x y w l top bottom} {
    emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
}

proc note {x y text} {
    emit "T {$text} $x $y 0 0 0.3 0.3 {}"
}

emit "v {xschem version=3.4.7 file_version=1.2}"
emit "G {}\nK {}\nV {}\nS {}\nE {}"
emit "T {----------------------------------------------------------------
brw_divider.sch
Trimmable 5-bit sense divider of the brown-out monitor
----------------------------------------------------------------} 0 -900 0 0 0.5 0.5 {}"
note 0 -760 "Written by brw_divider.tcl from brw_divider.sizes. Edit the table, not this file."

# ports
set y -600
foreach {kind net} {iopin vdd iopin vss ipin trim4 ipin trim3 ipin trim2 ipin trim1 ipin trim0 opin sense opin bias} {
    emit "C {devices/$kind.sym} 0 $y 0 0 {name=p[incr portCount] lab=$net}"
    label 0 $y $net
    incr y 40
}

# ----------------------------------------------------------------------------
# String units and their well estimates
# ----------------------------------------------------------------------------

note 400 -620 "String units: off-state pfet_01v8_lvt, gate, source and body on the upper node.
W=15 L=0.35 is the unit; a wider unit is a fraction of a unit, so each width sets one step of the ratio.
CW: the unit's n-well to substrate, estimated at 0.12 fF/um2 over (W+1)(L+1.5) um2."
set index 0
foreach unit $units {
    lassign $unit lower upper width
    set x [expr {400 + ($index % 20) * 260}]
    set y [expr {-400 + ($index / 20) * 200}]
    mos sky130_fd_pr/pfet_01v8_lvt.sym U$index $x $y $width 0.35 $lower $upper $upper $upper
    if {$upper ne "vdd"} {
        set well [format %.3ff [expr {0.12 * ($width + 1) * (0.35 + 1.5)}]]
        capacitor CW$index [expr {$x + 120}] $y $well $upper vss
    }
    incr index
}

# ----------------------------------------------------------------------------
# Ratio capacitors
# ----------------------------------------------------------------------------

set y0 [expr {-400 + (($index + 19) / 20) * 200 + 200}]
note 400 [expr {$y0 - 120}] "Ratio capacitors: each node has a MIM to vdd and a MIM to vss in the ratio at which the node moves with the rail,
about 20 times the node's well, so that a rail step lands every node on its ratio at both capacitor corners.
The smaller MIM of a pair is square and the larger has the same perimeter to area ratio, so the edge bias of the kit's corners cancels.
bias: ten unit MIMs, 5 x 5 um, to each rail and one trim MIM (CBT).
m1 to m4 and sense: MIMs to vss that balance the input gate's drain overlap and the switch channels for the codes that select them."
set index 0
foreach cap $mims {
    lassign $cap name node side w l
    set x [expr {400 + ($index % 24) * 160}]
    set y [expr {$y0 + ($index / 24) * 160}]
    mim $name $x $y $w $l $node $side
    incr index
}
set y0 [expr {$y0 + (($index + 23) / 24) * 160 + 200}]

mos sky130_fd_pr/pfet_01v8.sym MB 400 $y0 4 8 bias vdd bias bias
capacitor CWB 520 $y0 [format %.3ff [expr {0.12 * 5 * 9.5}]] bias vss
mos sky130_fd_pr/pfet_01v8.sym MB2 700 $y0 1.25 8 vss bias vss vss
note 900 [expr {$y0 - 40}] "MB W=4 L=8: gate on vdd and well on bias, in accumulation like the dummy load on trip.
MB2 W=1.25 L=8: gate on bias and well on vss, in accumulation, matching the load's own gate toward vlatch.
With both, the MOS part of bias holds half the rail on a step as its MIMs do."

# ----------------------------------------------------------------------------
# Switch drivers and tree
# ----------------------------------------------------------------------------

set y0 [expr {$y0 + 300}]
note 400 [expr {$y0 - 80}] "Drivers W=0.42 L=1: static complement of each trim bit.
Tree switches W=0.42 L=0.15: the shortest channel keeps the charge that the switch gates couple onto sense small."
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {400 + $bit * 300}]
    mos sky130_fd_pr/pfet_01v8.sym DP$bit $x $y0 0.42 1 trimb$bit trim$bit vdd vdd
    mos sky130_fd_pr/nfet_01v8.sym DN$bit $x [expr {$y0 + 120}] 0.42 1 trimb$bit trim$bit vss vss
    capacitor CWD$bit [expr {$x + 120}] $y0 0.426f vdd vss
}
set previous {}
for {set tap 0} {$tap < 32} {incr tap} {
    lappend previous tap$tap
}
set y0 [expr {$y0 + 400}]
for {set level 0} {$level < 5} {incr level} {
    set next {}
    set count [expr {[llength $previous] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lappend next [expr {$level < 4 ? "m[expr {$level + 1}]_$i" : "sense"}]
    }
    set i 0
    foreach node $previous {
        set gate [expr {$i % 2 ? "trim$level" : "trimb$level"}]
        set x [expr {400 + $i * 160}]
        set y [expr {$y0 + $level * 200}]
        mos sky130_fd_pr/nfet_01v8.sym S${level}_$i $x $y 0.42 0.15 $node $gate [lindex $next [expr {$i / 2}]] vss
        incr i
    }
    set previous $next
}

set channel [open $schematicFile w]
puts -nonewline $channel $out
close $channel
