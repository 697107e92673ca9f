# ----------------------------------------------------------------------------
# brw_core.tcl  comparator-latch core drawn from kit device cells
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# W is the width of all fingers together. latch.MU sizes all twenty tap-string
# units and the two dummies, and the tap row expects one finger per unit.
# input.MM is drawn as nf single-finger devices in parallel, because the
# generator puts the gate contacts of a multi-finger 0.15 um gate at
# alternate ends and sense would have to reach round to the far one.
#   device          model                       w      l   nf
set sizes {
    input.MP1       pfet_01v8                   4      8    1
    input.MP2       pfet_01v8                   4      8    1
    input.MN1       nfet_01v8                  48      1    4
    input.MM        nfet_01v8                  24   0.15    2
    shifter.MP1     pfet_01v8_lvt             0.5      1    1
    shifter.MN1     nfet_01v8                 0.5      1    1
    shifter.MP2     pfet_01v8                 0.5      1    1
    shifter.MN2     nfet_01v8                 0.5      1    1
    shifter.MP3     pfet_01v8                 0.5      1    1
    shifter.MN3     nfet_01v8                 0.5      1    1
    shifter.MP4     pfet_01v8                 0.5      1    1
    shifter.MN4     nfet_01v8                 0.5      1    1
    latch.MPL       pfet_01v8                  10   0.15    1
    latch.MNL       nfet_01v8                   1    0.5    1
    latch.MPS       pfet_01v8                  10   0.15    1
    latch.MNS       nfet_01v8                   1    0.5    1
    latch.MU        pfet_01v8_lvt              20   0.35    1
    latch.MC3       pfet_01v8                   2      2    1
    latch.MC4       pfet_01v8                   2      2    1
    latch.MC5       pfet_01v8                   2      2    1
    latch.XCA8      cap_mim_m3_1             1.06   1.06    1
    latch.XCA9      cap_mim_m3_1             1.19   1.19    1
    latch.XCA10     cap_mim_m3_1             1.33   1.33    1
    latch.XCA11     cap_mim_m3_1             1.49   1.49    1
    latch.XCA12     cap_mim_m3_1             1.67   1.67    1
    latch.XCA13     cap_mim_m3_1             1.87   1.87    1
    latch.XCA14     cap_mim_m3_1             2.12   2.12    1
    latch.XCA15     cap_mim_m3_1              3.4    3.4    1
    latch.XCA16     cap_mim_m3_1             2.82   2.82    1
    latch.XCA17     cap_mim_m3_1             4.61   4.61    1
    latch.XCA18     cap_mim_m3_1              4.3    4.3    1
    latch.XCA19     cap_mim_m3_1             9.67   9.67    1
    restorer.MP1    pfet_01v8                 1.5    0.5    1
    restorer.MP2    pfet_01v8                 1.5    0.5    1
    restorer.MP3    pfet_01v8                0.42      1    1
    restorer.MP4    pfet_01v8                   1    0.5    1
    restorer.MN1    nfet_01v8                0.42      8    1
    restorer.MN1B   nfet_01v8                0.42      8    1
    restorer.MN2    nfet_01v8                0.42      1    1
    restorer.MN3    nfet_01v8                0.42      1    1
    restorer.MN4    nfet_01v8                   1    0.5    1
    restorer.XCT    cap_mim_m3_1               15     15    1
}

# Generator options beyond the sizes. The input nfet's n0 stripes carry no
# first metal along their length, which keeps n0 off the gate fingers. The
# MOS capacitors sit on their inverter's ring, which brings the contacts of
# that shared side.
set options {
    input.MN1       {viasrc 0}
    latch.MC3       {gbc 0}
    latch.MC4       {gbc 0}
    latch.MC5       {gbc 0}
}

# Ratio capacitors from left to right over the tap row. A pair {A B} stacks
# the narrower B under A, and A's lead passes down beside B.
set band {
    latch.XCA19 latch.XCA15 latch.XCA8 latch.XCA9 latch.XCA10 latch.XCA11
    latch.XCA12 latch.XCA13
    {latch.XCA17 latch.XCA14} {latch.XCA18 latch.XCA16}
}

set top    brw_core
set output build/gds/brw_core.gds

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

set grid       0.005
set well_gap   1.27
set ring_inset 0.265
set rail_y     0.6
set lead_pitch 0.6
set cap_gap    0.84
set mim_clear  1.4
set unit_pitch 2.56

foreach {name model w l nf} $sizes {
    set size($name) [list $model $w $l $nf]
}

lassign $size(input.MM) model w l count
set cancel {}
for {set index 0} {$index < $count} {incr index} {
    set size(input.MM$index) [list $model [expr {double($w) / $count}] $l 1]
    lappend cancel input.MM$index
}

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc internal {value} {
    return [expr {round($value / $::grid)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# A Manhattan path through the given points.
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Contact cut with its landing metal on both sides.
proc via {kind x y} {
    switch $kind {
        mcon {set cut 0.17; set below {locali 0.17}; set above {metal1 0.29}}
        via1 {set cut 0.26; set below {metal1 0.32}; set above {metal2 0.32}}
        via2 {set cut 0.28; set below {metal2 0.38}; set above {metal3 0.5}}
        via3 {set cut 0.32; set below {metal3 0.5};  set above {metal4 0.5}}
    }
    foreach {layer size} [concat $below $above] {
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$cut / 2.0}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from one metal up to another at one point.
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# Tap ring on its contact centre line, with first metal on the listed sides.
proc ring {type x1 y1 x2 y2 {metal {}}} {
    if {$type eq "n"} {
        set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set params {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    foreach side {b t l r} {
        dict set params viag$side [expr {$side in $metal ? 100 : 0}]
    }
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set cx [internal [expr {($x1 + $x2) / 2.0}]]
    set cy [internal [expr {($y1 + $y2) / 2.0}]]
    box values $cx $cy $cx $cy
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $params]
    if {$type eq "n"} {
        set edge [expr {0.085 + 0.18}]
        rect nwell [expr {$x1 - $edge}] [expr {$y1 - $edge}] [expr {$x2 + $edge}] [expr {$y2 + $edge}]
    }
}

proc label_port {name layer x y index} {
    set half 0.07
    box values [internal [expr {$x - $half}]] [internal [expr {$y - $half}]] \
        [internal [expr {$x + $half}]] [internal [expr {$y + $half}]]
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

# One kit device per parameter set, drawn about the origin. The gate centre
# is read back, because the generators shift a device with one gate contact.
proc device_cell {model w l nf guard {extra {}}} {
    set name brw_core_[string map {. p { } _} ${model}_w${w}_l${l}_n${nf}_g${guard}[join $extra _]]
    if {[info exists ::cells($name)]} {
        return $name
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    if {$model eq "cap_mim_m3_1"} {
        set params [list w $w l $l]
    } else {
        set params [list w [expr {double($w) / $nf}] l $l nf $nf guard $guard topc 1 botc 0 {*}$extra]
    }
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] $params]
    select top cell
    set bbox [box values]
    box values -1000000 -1000000 1000000 1000000
    select area [dict get {nfet_01v8 nfet pfet_01v8 pfet pfet_01v8_lvt pfetlvt cap_mim_m3_1 mimcap} $model]
    set gate [select bbox]
    select clear
    set ::cells($name) [list $bbox $gate]
    load $::top
    return $name
}

# Orientation of Magic's getcell as a map from local to parent offsets.
proc turn {orient dx dy} {
    switch $orient {
        0   {list $dx $dy}
        90  {list $dy [expr {-$dx}]}
        180 {list [expr {-$dx}] [expr {-$dy}]}
        270 {list [expr {-$dy}] $dx}
        h   {list [expr {-$dx}] $dy}
        v   {list $dx [expr {-$dy}]}
        90h {list [expr {-$dy}] [expr {-$dx}]}
        90v {list $dy $dx}
    }
}

proc cell_of {name guard} {
    lassign $::size($name) model w l nf
    set extra {}
    if {[dict exists $::options $name]} {
        set extra [dict get $::options $name]
    }
    device_cell $model $w $l $nf $guard $extra
}

# Bounding box of a device about its gate centre, after turning.
proc footprint {name orient guard} {
    set cell [cell_of $name $guard]
    lassign $::cells($cell) bbox gate
    lassign $bbox x1 y1 x2 y2
    lassign $gate gx1 gy1 gx2 gy2
    set gx [expr {($gx1 + $gx2) / 2.0}]
    set gy [expr {($gy1 + $gy2) / 2.0}]
    lassign [turn $orient [expr {($x1 - $gx) * $::grid}] [expr {($y1 - $gy) * $::grid}]] ax1 ay1
    lassign [turn $orient [expr {($x2 - $gx) * $::grid}] [expr {($y2 - $gy) * $::grid}]] ax2 ay2
    list [expr {min($ax1, $ax2)}] [expr {min($ay1, $ay2)}] [expr {max($ax1, $ax2)}] [expr {max($ay1, $ay2)}]
}

# Places a device with its gate centre (a capacitor with its plate centre)
# at x y.
proc place {name x y {orient 0} {guard 0}} {
    set cell [cell_of $name $guard]
    lassign [lindex $::cells($cell) 1] gx1 gy1 gx2 gy2
    set gx [expr {($gx1 + $gx2) / 2.0 * $::grid}]
    set gy [expr {($gy1 + $gy2) / 2.0 * $::grid}]
    lassign [turn $orient $gx $gy] ox oy
    set originx [expr {round(($x - $ox) / $::grid) * $::grid}]
    set originy [expr {round(($y - $oy) / $::grid) * $::grid}]
    set x [expr {$originx + $ox}]
    set y [expr {$originy + $oy}]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [internal $originx] [internal $originy]
    identify [string map {. _} $name]
    set ::inst($name) [list $x $y $orient $originx $originy $cell]
}

# Places a device with the lower left corner of its cell at x y.
proc place_corner {name x y {orient 0} {guard 0}} {
    lassign [footprint $name $orient $guard] x1 y1
    place $name [expr {$x - $x1}] [expr {$y - $y1}] $orient $guard
}

# Absolute point of an offset from a device's gate centre.
proc at {name dx dy} {
    lassign $::inst($name) x y orient
    lassign [turn $orient $dx $dy] ox oy
    list [expr {$x + $ox}] [expr {$y + $oy}]
}

# MOS geometry about the gate centre, in the generators' own rules.
proc mos {name key {index 0}} {
    lassign $::size($name) model w l nf
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.29}]
    switch $key {
        contact {expr {($index - $nf / 2.0) * $pitch}}
        pad     {expr {$finger / 2.0 + 0.32}}
        padhalf {expr {(max($l, 0.33) - 0.04) / 2.0}}
        half    {expr {$finger / 2.0}}
        diff    {expr {$nf * $pitch / 2.0 + 0.145}}
    }
}

# Absolute bounding box of a placed device cell.
proc extent {name} {
    lassign $::inst($name) x y orient originx originy cell
    lassign [lindex $::cells($cell) 0] x1 y1 x2 y2
    lassign [turn $orient [expr {$x1 * $::grid}] [expr {$y1 * $::grid}]] ax1 ay1
    lassign [turn $orient [expr {$x2 * $::grid}] [expr {$y2 * $::grid}]] ax2 ay2
    list [expr {$originx + min($ax1, $ax2)}] [expr {$originy + min($ay1, $ay2)}] \
        [expr {$originx + max($ax1, $ax2)}] [expr {$originy + max($ay1, $ay2)}]
}

# Ring centre line of a guarded device, as x1 y1 x2 y2.
proc ringline {name} {
    lassign [extent $name] x1 y1 x2 y2
    set inset $::ring_inset
    list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Li strap from a contact stripe to a tap ring line on one side.
proc strap {name index side target} {
    lassign [at $name [mos $name contact $index] 0] cx cy
    set reach [expr {max([mos $name half] - 0.2, 0.085)}]
    switch $side {
        n {rect locali [expr {$cx - $reach}] $cy [expr {$cx + $reach}] $target}
        s {rect locali [expr {$cx - $reach}] $target [expr {$cx + $reach}] $cy}
        e {rect locali $cx [expr {$cy - $reach}] $target [expr {$cy + $reach}]}
        w {rect locali $target [expr {$cy - $reach}] $cx [expr {$cy + $reach}]}
    }
}

proc contact {name index} {
    at $name [mos $name contact $index] 0
}

proc gate {name} {
    at $name 0 [mos $name pad]
}

# Pfet over nfet, gate contacts east, drains joined by a first-metal line,
# the nfet's source down to the rail.
proc column {pfet nfet {drains 1} {sources 1}} {
    lassign [contact $pfet 1] px py
    lassign [contact $nfet 1] nx ny
    if {$drains} {
        wire metal1 0.23 $nx $py $nx $ny
    }
    lassign [gate $pfet] gx1 gy1
    lassign [gate $nfet] gx2 gy2
    set jog [expr {$::nfet_top + 0.15}]
    wire metal1 0.23 $gx1 $gy1 $gx1 $jog $gx2 $jog $gx2 $gy2
    if {$sources} {
        lassign [contact $nfet 0] sx sy
        wire metal1 0.23 $sx $sy $sx $::rail_y
    }
}

cellname create $top
load $top

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Rows from the bottom: nfets in one substrate ring, pfets in their wells,
# the vshift, trip and vlatch tracks, then the tap string with the ratio
# capacitors over it. Each level follows the sizes below it.
set talls  {restorer.MN1 restorer.MN1B}
set smalls {shifter.MN1 shifter.MN2 shifter.MN3 shifter.MN4 latch.MNL latch.MNS
            restorer.MN2 restorer.MN3 restorer.MN4}

set height [expr {2 * [mos input.MN1 diff]}]
foreach name $cancel {
    set height [expr {$height + 0.27 + 2 * [mos $name diff]}]
}
foreach name [concat $talls $smalls] {
    set height [expr {max($height, 2 * [mos $name diff])}]
}
set nfet_top [expr {$rail_y + 0.425 + $height + 0.425}]
set inner_top [expr {$nfet_top - 0.425}]
set input_y [expr {$inner_top - [mos input.MN1 diff]}]
set tall_y [expr {$inner_top - [mos restorer.MN1 diff]}]
set small_y [expr {$inner_top - 2.4}]
set pfet_base [expr {$nfet_top + 0.485}]

proc nfet_y {name} {
    expr {$name in $::talls ? $::tall_y : $::small_y}
}

# The latch pull-ups stand upright in a tall vdd ring. The restorer's pfets
# lie in a short ring beside it, which keeps their straps and drain lines
# short.
set vdd_y1 [expr {$pfet_base + $ring_inset}]
set reach 0
foreach name {restorer.MP1 restorer.MP2 restorer.MP3 restorer.MP4} {
    set reach [expr {max($reach, [mos $name diff])}]
}
set vdd_y [expr {$vdd_y1 + 0.425 + $reach}]
set short_y2 [expr {$vdd_y + $reach + 0.425}]
set pull_y [expr {$vdd_y1 + 0.425 + [mos latch.MPL half]}]
lassign [footprint latch.MPL 0 0] - - - y2
set vdd_y2 [expr {$pull_y + $y2 + 0.425}]

set pfet_top [expr {$vdd_y2 + $ring_inset}]
foreach {name orient} {input.MP1 90 shifter.MP1 90} {
    lassign [footprint $name $orient 1] - y1 - y2
    set pfet_top [expr {max($pfet_top, $pfet_base + $y2 - $y1)}]
}
lassign [footprint shifter.MP2 90 1] - y1 - y2
lassign [footprint latch.MC3 0 1] - y3 - y4
set pfet_top [expr {max($pfet_top, $pfet_base + $y2 - $y1 + $y4 - $y3 - 2 * $ring_inset)}]

set vshift_y [expr {$pfet_top + 0.4}]
set trip_y [expr {$vshift_y + 0.6}]
set band_y [expr {$trip_y + 0.45}]
set vlatch_y [expr {$trip_y + 0.8}]
set tap_base [expr {$vlatch_y + 0.35}]

# ----------------------------------------------------------------------------
# Input stage and first inverter
# ----------------------------------------------------------------------------

place_corner input.MP1 1.35 $pfet_base 90 1
lassign [extent input.MP1] load_left - load_right
place_corner input.MP2 [expr {$load_right + $well_gap}] $pfet_base 90h 1
lassign [extent input.MP2] - - pair_right

# The bias stub joins the two load gates and nothing else.
lassign [gate input.MP1] stub_x1 stub_y
lassign [gate input.MP2] stub_x2
rect metal1 $stub_x1 [expr {$stub_y - 0.115}] $stub_x2 [expr {$stub_y + 0.115}]

set load_top [lindex [ringline input.MP1] 3]
set load_bottom [lindex [ringline input.MP1] 1]
strap input.MP1 0 n $load_top
strap input.MP2 0 n $load_top
strap input.MP2 1 s $load_bottom

# Mirrored leads take vlatch and trip away from the stub.
set approach_y [expr {$load_top + 0.6}]
set vlatch_x [expr {$load_left - 0.2}]
set trip_x [expr {$pair_right + 0.2}]
lassign [contact input.MP1 0] x y
via via1 $x $y
wire metal2 0.3 $x $y $x $approach_y $vlatch_x $approach_y $vlatch_x $vlatch_y
via via2 $vlatch_x $vlatch_y
lassign [contact input.MP2 0] x y
via via1 $x $y
wire metal2 0.3 $x $y $x $approach_y $trip_x $approach_y $trip_x $trip_y

lassign [footprint input.MN1 270 0] x1
place input.MN1 [expr {1.45 - $x1}] $input_y 270

# MM's fingers under MN1, on the same gate centre line
lassign [at input.MN1 0 0] x y
set y [expr {$y - [mos input.MN1 diff]}]
foreach name $cancel {
    set y [expr {$y - 0.27 - [mos $name diff]}]
    place $name $x $y 270
    set y [expr {$y - [mos $name diff]}]
}

# sense on the joined gate contacts of MN1 and MM, MN1's sources to a bar
# on the far side
set fingers [lindex $size(input.MN1) 3]
set pitch [expr {[mos input.MN1 contact 1] - [mos input.MN1 contact 0]}]
set span [expr {($fingers - 1) * $pitch / 2.0 + [mos input.MN1 padhalf]}]
lassign [gate input.MN1] sense_x
set sense_y [expr {$input_y + ($fingers - 1) * $pitch / 2.0}]
set last [lindex $cancel end]
lassign [gate $last] - y
rect metal1 [expr {$sense_x - 0.115}] [expr {$y - [mos $last padhalf]}] [expr {$sense_x + 0.115}] [expr {$input_y + $span}]
via via1 $sense_x $sense_y
wire metal2 0.3 $sense_x $sense_y 0.15 $sense_y

set row_end [expr {[lindex [at input.MN1 0 [expr {-[mos input.MN1 half]}]] 0]}]
set bar_x [expr {$row_end + 0.415}]
for {set index 0} {$index <= $fingers} {incr index 2} {
    lassign [contact input.MN1 $index] - y
    rect metal1 [expr {$row_end - 0.2}] [expr {$y - 0.115}] [expr {$bar_x + 0.115}] [expr {$y + 0.115}]
}
wire metal1 0.23 $bar_x $rail_y $bar_x [lindex [contact input.MN1 $fingers] 1]

# MM's stripes joined inside MN1's source bar, trip leaves below them
set cancel_x [expr {$row_end - 0.2}]
lassign [contact [lindex $cancel 0] 1] - y1
lassign [contact $last 0] - y2
set cancel_y [expr {$y2 - 0.55}]
wire metal1 0.23 $cancel_x $y1 $cancel_x $cancel_y
via via1 $cancel_x $cancel_y

lassign [footprint shifter.MN1 90v 0] x1
lassign [footprint shifter.MP1 90 1] x2 y2
set x [expr {max($bar_x + 0.7 - $x1, $pair_right + $well_gap - $x2)}]
place shifter.MN1 $x $small_y 90v
place shifter.MP1 $x [expr {$pfet_base - $y2}] 90 1
lassign [extent shifter.MP1] - - first_right
strap shifter.MP1 0 n [lindex [ringline shifter.MP1] 3]
column shifter.MP1 shifter.MN1

# n0 from the drain stripes to the load and the first inverter
set n0_y [expr {$pfet_base + 0.1}]
set drain_y [expr {$n0_y - 0.55}]
lassign [contact input.MP1 1] n0_x top_y
via via1 $n0_x $top_y
for {set index 1} {$index < $fingers} {incr index 2} {
    lassign [contact input.MN1 $index] - y
    via mcon $n0_x $y
    via via1 $n0_x $y
}
lassign [contact input.MN1 1] - low_y
lassign [gate shifter.MP1] x
wire metal2 0.3 $n0_x $low_y $n0_x $top_y
wire metal2 0.3 $n0_x $n0_y $x $n0_y
via via1 $x $n0_y

# ----------------------------------------------------------------------------
# Latch pull-ups
# ----------------------------------------------------------------------------

# MPL is mirrored so that the two sources face each other and share one strap.
set vdd_x1 [expr {$first_right + $well_gap + $ring_inset}]
lassign [footprint latch.MPL h 0] x1
place latch.MPL [expr {$vdd_x1 + 0.7 - $x1}] $pull_y h
lassign [at latch.MPL 0 0] pull_x
place latch.MPS [expr {$pull_x + 1.45}] $pull_y 0
lassign [contact latch.MPL 0] x1 y
lassign [contact latch.MPS 0] x2
rect locali [expr {$x1 - 0.085}] $vdd_y1 [expr {$x2 + 0.085}] [expr {$y + [mos latch.MPL half]}]

# Each nfet sits under its pfet's drain, and all four gates rise to trip.
foreach {pfet nfet} {latch.MPL latch.MNL latch.MPS latch.MNS} {
    lassign [contact $pfet 1] x y
    place $nfet $x $small_y 90v
    lassign [contact $nfet 1] - y2
    wire metal1 0.23 $x $y $x $y2
    lassign [contact $nfet 0] x y
    wire metal1 0.23 $x $y $x $rail_y
    foreach name [list $pfet $nfet] {
        lassign [gate $name] x y
        wire metal1 0.23 $x $y $x $trip_y
        via via1 $x $trip_y
    }
}

# trip from MM along the foot of the nfet row to MNL's gate, clear of the
# load pair and its bias stub
lassign [gate latch.MNL] x y
wire metal2 0.3 $cancel_x $cancel_y $x $cancel_y $x $y
via via1 $x $y

lassign [gate latch.MNS] x
set vdd_xa [expr {$x + 0.6}]
ring n $vdd_x1 $vdd_y1 $vdd_xa $vdd_y2

# vlatch up to its track, vshift over to the first inverter
lassign [contact latch.MPL 1] x y
set y [expr {$y + [mos latch.MPL half] - 0.5}]
stack 1 3 $x $y
wire metal3 0.3 $x $y $x $vlatch_y
lassign [contact latch.MPS 1] x y
set y [expr {$y + [mos latch.MPS half] - 0.5}]
lassign [contact shifter.MP1 0] x2 y2
via via1 $x $y
via via1 $x2 $y2
wire metal2 0.3 $x $y $x $vshift_y $x2 $vshift_y $x2 $y2

# vdd port from the tall ring
set edge 0.15
set port_y [expr {$vdd_y1 + 1.0}]
via mcon $vdd_x1 $port_y
stack 1 3 $vdd_x1 $port_y
wire metal3 0.3 $vdd_x1 $port_y $vdd_x1 $edge

# ----------------------------------------------------------------------------
# Restorer
# ----------------------------------------------------------------------------

# MN1B stands beside MN1 and pushes the next column to the right.
set left [expr {$vdd_xa + 0.7}]
foreach {pfet nfet drains} {restorer.MP1 restorer.MN2 0 restorer.MP2 restorer.MN1 1
                            restorer.MP3 restorer.MN3 1 restorer.MP4 restorer.MN4 1} {
    lassign [footprint $pfet 90 0] x1 - x2
    place $pfet [expr {$left - $x1}] $vdd_y 90
    set left [expr {$left + $x2 - $x1 + 0.6}]
    lassign [at $pfet 0 0] x
    place $nfet $x [nfet_y $nfet] 90v
    column $pfet $nfet $drains [expr {$nfet ne "restorer.MN1"}]
    if {$nfet eq "restorer.MN1"} {
        lassign [gate restorer.MN1] x
        lassign [footprint restorer.MN1B 90 0] x1
        place restorer.MN1B [expr {$x + 0.4 - $x1}] $tall_y 90
        lassign [extent restorer.MN1B] - - x2
        lassign [footprint restorer.MN3 90v 0] x3
        lassign [footprint restorer.MP3 90 0] x4
        set left [expr {max($left, $x2 + 0.3 - $x3 + $x4)}]
    }
}
set vdd_x2 [expr {[lindex [extent restorer.MP4] 2] + 0.5}]
ring n $vdd_xa $vdd_y1 $vdd_x2 $short_y2
foreach name {restorer.MP1 restorer.MP3 restorer.MP4} {
    strap $name 0 n $short_y2
}

# x1 between the series nfets, vss on top of MN1B
lassign [contact restorer.MN1 0] x1 y
lassign [contact restorer.MN1B 1] x2
via via1 $x1 $y
via via1 $x2 $y
wire metal2 0.3 $x1 $y $x2 $y
strap restorer.MN1B 0 n $nfet_top

# trip: MN2's drain, the MP2-MN1 drain line and the restorer's inverter gate
lassign [gate restorer.MP3] trip_end y
wire metal1 0.23 $trip_end $y $trip_end $trip_y
via via1 $trip_end $trip_y
set link_y [expr {$drain_y + 0.25}]
lassign [contact restorer.MN2 1] x1 y
wire metal1 0.23 $x1 $y $x1 $link_y
lassign [contact restorer.MP2 1] x2
foreach x [list $x1 $x2 $trip_end] {
    via via1 $x $link_y
}
wire metal2 0.3 $x1 $link_y $trip_end $link_y

# mid between the series pull-ups
lassign [contact restorer.MP1 1] x1 y1
lassign [contact restorer.MP2 0] x2 y2
set x [expr {($x1 + $x2) / 2.0 - 0.1}]
via via1 $x1 $y1
via via1 $x2 $y2
wire metal2 0.3 $x1 $y1 $x $y1 $x $y2 $x2 $y2

# tripb
set tripb_y [expr {$n0_y + 0.3}]
lassign [contact restorer.MP3 1] x1
lassign [gate restorer.MP4] x2
via via1 $x1 $tripb_y
via via1 $x2 $tripb_y
wire metal2 0.3 $x1 $tripb_y $x2 $tripb_y

# trip capacitor over the shifter, its top plate down to the short ring
lassign [footprint restorer.XCT 0 0] x1 y1 x2 y2
set side [lindex $size(restorer.XCT) 1]
set cap_left [expr {$vdd_x2 + 0.25 + $mim_clear}]
set cap_top [expr {$vlatch_y - 0.25 - $mim_clear}]
place restorer.XCT [expr {$cap_left + $side / 2.0}] [expr {$cap_top - $side / 2.0}]
via mcon $vdd_x2 $vdd_y
stack 1 4 $vdd_x2 $vdd_y
wire metal4 0.5 $vdd_x2 $vdd_y [expr {$cap_left + 1.0}] $vdd_y
set stub_x [expr {$cap_left + 0.3}]
wire metal3 0.5 $stub_x $cap_top $stub_x $trip_y
via via2 $stub_x $trip_y
rect metal2 $trip_x [expr {$trip_y - 0.15}] [expr {$stub_x + 0.2}] [expr {$trip_y + 0.15}]

# ----------------------------------------------------------------------------
# Shifter inverters on t3 to t5, each under its MOS capacitor
# ----------------------------------------------------------------------------

# The capacitor's ring shares its lower side with the inverter pfet's ring,
# so the well holds both on one tap node.
set left [expr {$vdd_x2 + $ring_inset + $well_gap}]
foreach {pfet nfet cap} {shifter.MP2 shifter.MN2 latch.MC3 shifter.MP3 shifter.MN3 latch.MC4
                         shifter.MP4 shifter.MN4 latch.MC5} {
    place_corner $pfet $left $pfet_base 90 1
    lassign [extent $pfet] - - - y
    place_corner $cap $left [expr {$y - 2 * $ring_inset}] 0 1
    lassign [at $pfet 0 0] x
    place $nfet $x $small_y 90v
    column $pfet $nfet
    strap $pfet 0 n [lindex [ringline $pfet] 3]
    lassign [ringline $cap] x1 - x2
    strap $cap 0 w $x1
    strap $cap 1 e $x2
    lassign [gate $cap] x y
    via via1 $x $y
    wire metal2 0.3 $x $y $x $vlatch_y
    via via2 $x $vlatch_y
    set vlatch_end $x
    set left [expr {[lindex [extent $cap] 2] + $well_gap}]
}

# b1 to b4 between inverters
set previous shifter.MN1
foreach {next level} {shifter.MN2 1.4 shifter.MN3 0.8 shifter.MN4 1.4 restorer.MN1 1.9} {
    lassign [contact $previous 1] x1
    lassign [gate $next] x2
    set y [expr {$small_y + $level}]
    via via1 $x1 $y
    via via1 $x2 $y
    wire metal2 0.3 $x1 $y $x2 $y
    set previous $next
}
via via1 [lindex [gate restorer.MN1B] 0] $y

# nfet group
set right 0
foreach name [concat input.MN1 $talls $smalls] {
    set right [expr {max($right, [lindex [extent $name] 2])}]
}
ring p 1.0 $rail_y [expr {$right + 0.6}] $nfet_top {b}
rect metal1 0 [expr {$rail_y - 0.15}] 1.6 [expr {$rail_y + 0.15}]

# ----------------------------------------------------------------------------
# Tap string
# ----------------------------------------------------------------------------

# slot 0 and slot 21 hold the dummies, slot k + 1 holds MU(k). A unit needs
# no ring, only a tap at each end of its 20 um finger to meet the latch-up
# distance, both tied to its source.
set units {}
for {set slot 0} {$slot < 22} {incr slot} {
    set name [expr {$slot == 0 ? "latch.dummy_left" : $slot == 21 ? "latch.dummy_right" : "latch.MU[expr {$slot - 1}]"}]
    set size($name) $size(latch.MU)
    dict set options $name {viagate 0}
    lappend units $name
}
lassign [footprint latch.MU0 0 0] x1
set tap_left 0.55
set unit_x0 [expr {$tap_left - $x1}]
set half [mos latch.MU0 half]
set unit_y [expr {$tap_base + 0.18 + 0.41 + 0.27 + $half}]

proc tie {name} {
    set half [mos $name half]
    lassign [at $name 0 0] x y
    lassign [contact $name 1] source_x
    lassign [gate $name] gate_x gate_y
    set low [expr {$y - $half - 0.27 - 0.205}]
    set high [expr {$gate_y + 0.185 + 0.13 + 0.205}]
    rect nwell [expr {$x - 0.645}] [expr {$low - 0.385}] [expr {$x + 0.645}] [expr {$high + 0.385}]
    foreach tap_y [list $low $high] {
        rect nsd [expr {$x - 0.465}] [expr {$tap_y - 0.205}] [expr {$x + 0.465}] [expr {$tap_y + 0.205}]
        rect nsc [expr {$x - 0.085}] [expr {$tap_y - 0.085}] [expr {$x + 0.085}] [expr {$tap_y + 0.085}]
        rect locali [expr {$x - 0.165}] [expr {$tap_y - 0.085}] [expr {$source_x + 0.085}] [expr {$tap_y + 0.085}]
    }
    rect locali [expr {$source_x - 0.085}] $low [expr {$source_x + 0.085}] [expr {$y - $half + 0.1}]
    rect locali $gate_x [expr {$gate_y - 0.085}] [expr {$source_x + 0.085}] [expr {$gate_y + 0.085}]
    rect locali [expr {$source_x - 0.085}] [expr {$y + $half - 0.1}] [expr {$source_x + 0.085}] $high
}

set slot 0
foreach name $units {
    place $name [expr {$unit_x0 + $slot * $unit_pitch}] $unit_y 0 0
    tie $name
    if {$slot == 0 || $slot == 21} {
        lassign [contact $name 0] x1
        lassign [contact $name 1] x2
        set y [expr {$unit_y + $half / 2.0}]
        rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.2}] [expr {$x2 + 0.115}] [expr {$y + 0.2}]
    }
    incr slot
}
proc node_x {node} {
    lassign [contact [lindex $::units $node] 1] x1
    lassign [contact [lindex $::units [expr {$node + 1}]] 0] x2
    expr {($x1 + $x2) / 2.0}
}
proc jumper {node y} {
    lassign [contact [lindex $::units $node] 1] x1
    lassign [contact [lindex $::units [expr {$node + 1}]] 0] x2
    rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.2}] [expr {$x2 + 0.115}] [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# Ratio capacitors on metal 3 and 4
# ----------------------------------------------------------------------------

# Every capacitor is turned so that its bottom-plate contact points up and
# its top plate leaves downwards on metal 4. Positions are worked out first,
# relative to the bottom of the row, then the leads get their levels.
proc side {name} {
    lindex $::size($name) 1
}
proc node_of {name} {
    string range $name [string length latch.XCA] end
}
set cursor [expr {$tap_left + 0.2}]
set caps {}
foreach column $band {
    lassign $column upper lower
    set node [node_of $upper]
    set width [side $upper]
    set bottom 0
    if {$lower ne ""} {
        set low [side $lower]
        set x [expr {min(max([node_x [node_of $lower]], $cursor + 0.35), $cursor + $low - 0.35)}]
        lappend caps [list $lower $cursor 0 $x]
        lassign [footprint $lower 270 0] - - - y2
        set bottom [expr {$low / 2.0 + $y2 + 0.2}]
        set from [expr {$cursor + $low + 0.6}]
        if {$from > $cursor + $width - 0.35} {
            error "$upper is too narrow to pass its lead beside $lower"
        }
    } else {
        set from [expr {$cursor + 0.35}]
    }
    set x [expr {min(max([node_x $node], $from), $cursor + $width - 0.35)}]
    lappend caps [list $upper $cursor $bottom $x]
    set cursor [expr {$cursor + $width + $cap_gap}]
}
set band_right [expr {$cursor - $cap_gap}]
if {$band_right > [node_x 20] - 0.8} {
    error "ratio capacitors overrun the tap row by [expr {$band_right - [node_x 20] + 0.8}] um"
}

# Greedy levels: a lead takes the first level whose run it does not overlap.
set runs {}
foreach cap $caps {
    lassign $cap name - - x
    set node [node_of $name]
    set x2 [node_x $node]
    lappend runs [list $node [expr {min($x, $x2) - 0.5}] [expr {max($x, $x2) + 0.5}]]
}
set ends {}
foreach run [lsort -real -index 1 $runs] {
    lassign $run node x1 x2
    set level 0
    while {$level < [llength $ends] && [lindex $ends $level] > $x1} {
        incr level
    }
    if {$level == [llength $ends]} {
        lappend ends $x2
    } else {
        lset ends $level $x2
    }
    set level_of($node) $level
}

# The row sits at the top of the tap row unless the leads need more room.
set band_height 0
foreach cap $caps {
    lassign $cap name - bottom
    lassign [footprint $name 270 0] - - - y2
    set band_height [expr {max($band_height, $bottom + [side $name] / 2.0 + $y2)}]
}
set lowest [expr {$unit_y - $half + 0.35}]
set plate_y [expr {max($unit_y + $half + 0.5 - $band_height,
                       $lowest + 0.25 + $mim_clear + ([llength $ends] - 1) * $lead_pitch)}]

foreach cap $caps {
    lassign $cap name x bottom lead_x
    set node [node_of $name]
    set side [side $name]
    place $name [expr {$x + $side / 2.0}] [expr {$plate_y + $bottom + $side / 2.0}] 270
    set level [expr {$plate_y - 0.25 - $mim_clear - $level_of($node) * $lead_pitch}]
    set node_x [node_x $node]
    wire metal4 0.3 $lead_x [expr {$plate_y + $bottom + 0.5}] $lead_x $level
    stack 2 4 $lead_x $level
    wire metal2 0.3 $lead_x $level $node_x $level
    via via1 $node_x $level
    jumper $node $level
    set lead($node) $level
}
for {set node 0} {$node < 20} {incr node} {
    if {![info exists lead($node)]} {
        jumper $node $unit_y
    }
}

# vlatch: shared bottom plate, top of the string and the track below
set top_x [node_x 20]
rect metal3 [expr {$tap_left}] [expr {$plate_y - 0.2}] [expr {$top_x + 0.25}] [expr {$plate_y + 0.3}]
foreach cap $caps {
    lassign $cap name x bottom
    lassign [footprint $name 270 0] - - - y2
    set side [side $name]
    rect metal3 [expr {$x - 0.2 - $cap_gap / 2.0}] [expr {$plate_y - 0.2}] [expr {$x + $side + 0.2 + $cap_gap / 2.0}] \
        [expr {$plate_y + $bottom + $side / 2.0 + $y2}]
}
wire metal3 0.5 $top_x $plate_y $top_x $vlatch_y
stack 1 3 $top_x [expr {$plate_y - 1.0}]
jumper 20 [expr {$plate_y - 1.0}]
rect metal3 [expr {$vlatch_x - 0.25}] [expr {$vlatch_y - 0.15}] [expr {max($top_x, $vlatch_end) + 0.25}] [expr {$vlatch_y + 0.15}]

# t3 to t5 down to the wells of their inverters and capacitors, clear of
# each capacitor's gate contact
foreach {k cap} {15 latch.MC3 17 latch.MC4 19 latch.MC5} {
    set x [node_x $k]
    lassign [ringline $cap] x1 - x2 y2
    lassign [gate $cap] gate_x
    set land [expr {min(max($x, $x1 + 0.3), $x2 - 0.3)}]
    if {abs($land - $gate_x) < 1.3} {
        set land [expr {$x > $gate_x ? $gate_x + 1.3 : $gate_x - 1.3}]
    }
    wire metal1 0.23 $x $lead($k) $x $band_y $land $band_y $land $y2
    via mcon $land $y2
}

# vss: rail, left edge and the dummy at the low end of the string
lassign [contact latch.dummy_left 0] x y
wire metal1 0.4 0.2 $rail_y 0.2 $y $x $y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

lassign [gate restorer.MN2] clear_x y
via via1 $clear_x $y
wire metal2 0.3 $clear_x $y $clear_x $edge
lassign [contact restorer.MN4 1] flag_x y
via via1 $flag_x $y
wire metal2 0.3 $flag_x $y $flag_x $edge

label_port sense metal2 $edge $sense_y 1
label_port bias  metal1 [expr {($stub_x1 + $stub_x2) / 2.0}] $stub_y 2
label_port clear metal2 $clear_x $edge 3
label_port vdd   metal3 $vdd_x1 $edge 4
label_port vss   metal1 0.2 $rail_y 5
label_port flag  metal2 $flag_x $edge 6

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "brw_core: %.2f x %.2f um" [expr {($x2 - $x1) * $grid}] [expr {($y2 - $y1) * $grid}]]
file mkdir [file dirname $output]
gds write $output
quit -noprompt
