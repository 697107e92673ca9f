# ----------------------------------------------------------------------------
# brw_core.tcl  comparator-latch core drawn from kit device cells
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# W is the width of all fingers together. latch.MU sizes all twenty tap-string
# units and the two dummies, and the tap row expects one finger per unit.
#   device          model                       w      l   nf
set sizes {
    input.MP1       pfet_01v8                   1      2    1
    input.MP2       pfet_01v8                   1      2    1
    input.MN1       nfet_01v8                  24      2    2
    shifter.MP1     pfet_01v8                 0.5      1    1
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
    latch.MC3       pfet_01v8                   4      4    1
    latch.MC4       pfet_01v8                   4      4    1
    latch.MC5       pfet_01v8                   4      4    1
    latch.XCA7      cap_mim_m3_1              1.0    1.0    1
    latch.XCA8      cap_mim_m3_1              1.1    1.1    1
    latch.XCA9      cap_mim_m3_1             1.23   1.23    1
    latch.XCA10     cap_mim_m3_1             1.38   1.38    1
    latch.XCA11     cap_mim_m3_1             1.54   1.54    1
    latch.XCA12     cap_mim_m3_1             1.72   1.72    1
    latch.XCA13     cap_mim_m3_1             1.93   1.93    1
    latch.XCA14     cap_mim_m3_1             2.18   2.18    1
    latch.XCA15     cap_mim_m3_1             2.49   2.49    1
    latch.XCA16     cap_mim_m3_1              2.9    2.9    1
    latch.XCA17     cap_mim_m3_1             3.48   3.48    1
    latch.XCA18     cap_mim_m3_1             4.43   4.43    1
    latch.XCA19     cap_mim_m3_1              6.5    6.5    1
    restorer.MP1    pfet_01v8                0.42      1    1
    restorer.MP2    pfet_01v8                0.42      1    1
    restorer.MP3    pfet_01v8                0.42      1    1
    restorer.MP4    pfet_01v8                   1    0.5    1
    restorer.MN1    nfet_01v8                0.42      1    1
    restorer.MN2    nfet_01v8                0.42      1    1
    restorer.MN3    nfet_01v8                0.42      1    1
    restorer.MN4    nfet_01v8                   1    0.5    1
    restorer.XCT    cap_mim_m3_1               10     10    1
}

# Generator options beyond the sizes. The input nfet's shared drain carries
# no first metal along its length, which keeps n0 off the gate fingers.
set options {
    input.MN1       {viasrc 0}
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
set small_y    4.2
set lead_pitch 0.6
set cap_gap    1.4

foreach {name model w l nf} $sizes {
    set size($name) [list $model $w $l $nf]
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

# Pfet over nfet, gate contacts east, drains joined by a first-metal line.
proc column {pfet nfet {drains 1}} {
    lassign [contact $pfet 1] px py
    lassign [contact $nfet 1] nx ny
    if {$drains} {
        wire metal1 0.23 $nx $py $nx $ny
    }
    lassign [gate $pfet] gx1 gy1
    lassign [gate $nfet] gx2 gy2
    set jog [expr {$::nfet_top + 0.15}]
    wire metal1 0.23 $gx1 $gy1 $gx1 $jog $gx2 $jog $gx2 $gy2
    lassign [contact $nfet 0] sx sy
    wire metal1 0.23 $sx $sy $sx $::rail_y
}

cellname create $top
load $top

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Rows from the bottom: nfets in one substrate ring, pfets in their wells,
# the trip and vlatch tracks, then the tap string. Each level follows the
# sizes above it.
set smalls {shifter.MN1 shifter.MN2 shifter.MN3 shifter.MN4 latch.MNL latch.MNS
            restorer.MN1 restorer.MN2 restorer.MN3 restorer.MN4}
set input_y [expr {$rail_y + 0.425 + [mos input.MN1 diff]}]
set nfet_top [expr {$input_y + [mos input.MN1 diff]}]
foreach name $smalls {
    set nfet_top [expr {max($nfet_top, $small_y + [mos $name diff])}]
}
set nfet_top [expr {$nfet_top + 0.425}]
set pfet_base [expr {$nfet_top + 0.485}]

set vdd_y1 [expr {$pfet_base + $ring_inset}]
set reach 0
foreach name {latch.MPL latch.MPS restorer.MP1 restorer.MP2 restorer.MP3 restorer.MP4} {
    set reach [expr {max($reach, [mos $name diff])}]
}
set vdd_y [expr {$vdd_y1 + 0.425 + $reach}]
set vdd_y2 [expr {$vdd_y + $reach + 0.425}]

set pfet_top [expr {$vdd_y2 + $ring_inset}]
foreach {name orient} {input.MP1 90 shifter.MP1 90 shifter.MP2 90 shifter.MP3 90 shifter.MP4 90
                       latch.MC3 0 latch.MC4 0 latch.MC5 0} {
    lassign [footprint $name $orient 1] - y1 - y2
    set pfet_top [expr {max($pfet_top, $pfet_base + $y2 - $y1)}]
}
set trip_y [expr {$pfet_top + 0.25}]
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

# sense on the joined gate contacts, sources to a bar on the far side
lassign [at input.MN1 [mos input.MN1 contact 0] [mos input.MN1 pad]] sense_x
set finger [expr {[mos input.MN1 contact 1] - [mos input.MN1 contact 0]}]
set span [expr {$finger / 2.0 + [mos input.MN1 padhalf]}]
set sense_y [expr {$input_y + $finger / 2.0}]
rect metal1 [expr {$sense_x - 0.115}] [expr {$input_y - $span}] [expr {$sense_x + 0.115}] [expr {$input_y + $span}]
via via1 $sense_x $sense_y
wire metal2 0.3 $sense_x $sense_y 0.15 $sense_y

set row_end [expr {[lindex [at input.MN1 0 [expr {-[mos input.MN1 half]}]] 0]}]
set bar_x [expr {$row_end + 0.415}]
foreach index {0 2} {
    lassign [contact input.MN1 $index] - y
    rect metal1 [expr {$row_end - 0.2}] [expr {$y - 0.115}] [expr {$bar_x + 0.115}] [expr {$y + 0.115}]
}
wire metal1 0.23 $bar_x $rail_y $bar_x [lindex [contact input.MN1 2] 1]

place shifter.MN1 [expr {$bar_x + 0.7 - [lindex [footprint shifter.MN1 90v 0] 0]}] $small_y 90v
lassign [at shifter.MN1 0 0] x
place shifter.MP1 $x [expr {$pfet_base - [lindex [footprint shifter.MP1 90 1] 1]}] 90 1
lassign [extent shifter.MP1] - - first_right
strap shifter.MP1 0 n [lindex [ringline shifter.MP1] 3]
column shifter.MP1 shifter.MN1

# n0 from the shared drain to the load and the first inverter
set n0_y [expr {$pfet_base + 0.1}]
set drain_y [expr {$n0_y - 0.55}]
lassign [contact input.MP1 1] n0_x top_y
via via1 $n0_x $top_y
via mcon $n0_x $input_y
via via1 $n0_x $input_y
lassign [gate shifter.MP1] x
wire metal2 0.3 $n0_x $input_y $n0_x $top_y
wire metal2 0.3 $n0_x $n0_y $x $n0_y
via via1 $x $n0_y

# ----------------------------------------------------------------------------
# Latch pull-ups and restorer in one vdd well
# ----------------------------------------------------------------------------

set vdd_x1 [expr {$first_right + $well_gap + $ring_inset}]
set left [expr {$vdd_x1 + 0.7}]
foreach {name gap} {latch.MPL 0.3 latch.MPS 0.5 restorer.MP1 0.6 restorer.MP2 0.6 restorer.MP3 0.6 restorer.MP4 0.6} {
    lassign [footprint $name 90 0] x1 - x2
    place $name [expr {$left - $x1}] $vdd_y 90
    set left [expr {$left + $x2 - $x1 + $gap}]
}
set vdd_x2 [expr {[lindex [extent restorer.MP4] 2] + 0.5}]
ring n $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2
foreach name {latch.MPL latch.MPS restorer.MP1 restorer.MP3 restorer.MP4} {
    strap $name 0 n $vdd_y2
}

foreach {pfet nfet} {latch.MPL latch.MNL latch.MPS latch.MNS} {
    lassign [gate $pfet] x
    place $nfet [expr {$x - [mos $nfet pad]}] $small_y 90v
    column $pfet $nfet
}
foreach {pfet nfet drains} {restorer.MP1 restorer.MN2 0 restorer.MP2 restorer.MN1 1
                            restorer.MP3 restorer.MN3 1 restorer.MP4 restorer.MN4 1} {
    lassign [at $pfet 0 0] x
    place $nfet $x $small_y 90v
    column $pfet $nfet $drains
}

# trip: gate lines of both latch inverters and the restorer's inverter
set trip_end [lindex [gate restorer.MP3] 0]
rect metal2 $trip_x [expr {$trip_y - 0.15}] $trip_end [expr {$trip_y + 0.15}]
foreach name {latch.MPL latch.MPS restorer.MP3} {
    lassign [gate $name] x y
    wire metal1 0.23 $x $y $x $trip_y
    via via1 $x $trip_y
}
set link_y [expr {$drain_y + 0.25}]
lassign [contact restorer.MP2 1] x1
via via1 $x1 $link_y
via via1 $trip_end $link_y
wire metal2 0.3 $x1 $link_y $trip_end $link_y
lassign [contact restorer.MN2 1] x1 y
lassign [contact restorer.MN1 1] x2
via via1 $x1 $y
via via1 $x2 $y
wire metal2 0.3 $x1 $y $x2 $y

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

# vlatch from the latch inverter, vshift to the first inverter
lassign [contact latch.MNL 1] x
stack 1 3 $x $link_y
wire metal3 0.3 $x $link_y $x $vlatch_y
set vshift_y [expr {$vdd_y2 + 0.8}]
lassign [contact latch.MNS 1] x
lassign [contact shifter.MP1 0] x2 y2
via via1 $x $link_y
via via1 $x2 $y2
wire metal2 0.3 $x $link_y $x $vshift_y $x2 $vshift_y $x2 $y2

# ----------------------------------------------------------------------------
# Shifter inverters on t3 to t5, each beside its MOS capacitor
# ----------------------------------------------------------------------------

set left [expr {$vdd_x2 + $ring_inset + $well_gap}]
foreach {pfet nfet cap} {shifter.MP2 shifter.MN2 latch.MC3 shifter.MP3 shifter.MN3 latch.MC4
                         shifter.MP4 shifter.MN4 latch.MC5} {
    place_corner $pfet $left $pfet_base 90 1
    lassign [extent $pfet] - - x
    place_corner $cap $x $pfet_base 0 1
    lassign [at $pfet 0 0] x
    place $nfet $x $small_y 90v
    column $pfet $nfet
    lassign [ringline $pfet] - - x1 y2
    lassign [ringline $cap] x2 y1 x3 y3
    strap $pfet 0 n $y2
    strap $cap 0 w $x2
    strap $cap 1 e $x3
    set y [expr {($y1 + $y2) / 2.0}]
    rect locali [expr {$x1 - 0.085}] [expr {$y - 0.2}] [expr {$x2 + 0.085}] [expr {$y + 0.2}]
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

# nfet group
set right 0
foreach name [concat input.MN1 $smalls] {
    set right [expr {max($right, [lindex [extent $name] 2])}]
}
ring p 1.0 $rail_y [expr {$right + 0.6}] $nfet_top {b}
rect metal1 0 [expr {$rail_y - 0.15}] 1.6 [expr {$rail_y + 0.15}]

# ----------------------------------------------------------------------------
# Tap string
# ----------------------------------------------------------------------------

# slot 0 and slot 21 hold the dummies, slot k + 1 holds MU(k)
set units {}
for {set slot 0} {$slot < 22} {incr slot} {
    set name [expr {$slot == 0 ? "latch.dummy_left" : $slot == 21 ? "latch.dummy_right" : "latch.MU[expr {$slot - 1}]"}]
    set size($name) $size(latch.MU)
    lappend units $name
}
lassign [footprint latch.MU 0 1] x1 y1 x2
set pitch [expr {$x2 - $x1 + $well_gap}]
set unit_y [expr {$tap_base - $y1}]
set tap_left 0.55
set slot 0
foreach name $units {
    place $name [expr {$tap_left - $x1 + $slot * $pitch}] $unit_y 0 1
    lassign [ringline $name] rx1 - rx2 ry2
    lassign [gate $name] x y
    rect locali [expr {$x - 0.085}] $y [expr {$x + 0.085}] $ry2
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
    strap $name 1 e $rx2
    if {$slot == 0 || $slot == 21} {
        strap $name 0 w $rx1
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
# Capacitors on metal 3 and 4
# ----------------------------------------------------------------------------

# trip capacitor over the low end of the string
lassign [footprint restorer.XCT 0 0] x1 y1 x2 y2
place restorer.XCT [expr {$tap_left - $x1}] $unit_y
lassign [at restorer.XCT 0 0] cap_x cap_y
set bottom_x [expr {$cap_x + $x2 - 0.26}]
set drop_x [expr {max($bottom_x, $trip_x)}]
wire metal4 0.5 $bottom_x $cap_y $bottom_x $trip_y $drop_x $trip_y
stack 2 4 $drop_x $trip_y
set vdd_turn [expr {$trip_y - 1.0}]
wire metal4 0.5 $cap_x $cap_y $cap_x $vdd_turn $vdd_x1 $vdd_turn $vdd_x1 $vdd_y
via mcon $vdd_x1 $vdd_y
stack 1 4 $vdd_x1 $vdd_y
set cursor [expr {$cap_x + $x2 + $cap_gap}]

# Ratio capacitors in one row on a shared vlatch plate. Each top plate drops
# to its own level and reaches its node on metal 2.
set high 0
for {set k 7} {$k <= 19} {incr k} {
    set high [expr {max($high, [lindex $size(latch.XCA$k) 1])}]
}
set plate_y [expr {$unit_y + [mos latch.MU half] - 0.2 - $high}]
set level [expr {$plate_y - 0.2 - $cap_gap - 0.25}]
for {set k 7} {$k <= 19} {incr k} {
    set name latch.XCA$k
    lassign [footprint $name 0 0] x1 - x2
    set side [lindex $size($name) 1]
    place $name [expr {$cursor - $x1}] [expr {$plate_y + $side / 2.0}]
    set cursor [expr {$cursor - $x1 + $x2}]
    lassign [at $name 0 0] x y
    set node [node_x $k]
    wire metal4 0.5 $x $y $x $level
    stack 2 4 $x $level
    wire metal2 0.3 $x $level $node $level
    via via1 $node $level
    jumper $k $level
    set lead($k) $level
    set level [expr {$level - $lead_pitch}]
}
for {set k 0} {$k < 7} {incr k} {
    jumper $k $unit_y
}

# vlatch: top of the string, plate row and the track to the inverters
set top_x [node_x 20]
set top_y [expr {$unit_y - 3.0}]
jumper 20 $top_y
wire metal1 0.23 $top_x $top_y $top_x $vlatch_y
stack 1 3 $top_x $vlatch_y
wire metal3 0.5 [expr {$cursor - 0.3}] [expr {$plate_y + 0.1}] $top_x [expr {$plate_y + 0.1}] $top_x $vlatch_y
rect metal3 [expr {$vlatch_x - 0.25}] [expr {$vlatch_y - 0.15}] [expr {max($top_x, $vlatch_end) + 0.25}] [expr {$vlatch_y + 0.15}]

# t3 to t5 down to the wells of their inverters and capacitors
foreach {k pfet cap} {15 shifter.MP2 latch.MC3 17 shifter.MP3 latch.MC4 19 shifter.MP4 latch.MC5} {
    set x [node_x $k]
    lassign [ringline $pfet] x1 - x2 y2
    lassign [ringline $cap] x3 - x4 y4
    set land [expr {max($x1 + 0.3, min($x, $x4 - 0.3))}]
    if {$land > $x2 - 0.3} {
        set land [expr {max($land, $x3 + 0.3)}]
        set y2 $y4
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

set edge 0.15
wire metal3 0.3 $vdd_x1 $vdd_y $vdd_x1 $edge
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
