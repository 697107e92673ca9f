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
    input.MPP       pfet_01v8                   1    0.5    1
    input.MN1       nfet_01v8                  48      1    4
    input.MM        nfet_01v8                   4   0.15    1
    input.MC        nfet_01v8                   4      1    1
    input.MNF       nfet_01v8                   2    0.5    1
    input.MNE       nfet_01v8                0.42    0.5    1
    shifter.MP1     pfet_01v8_lvt             0.5      1    1
    shifter.MPB     pfet_01v8_lvt              50      1   10
    shifter.MN1     nfet_01v8                 0.5      1    1
    shifter.MNR     nfet_01v8                0.42    0.5    1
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
    latch.XCA8      cap_mim_m3_1             2.17   2.17    1
    latch.XCA9      cap_mim_m3_1             1.21   1.21    1
    latch.XCA10     cap_mim_m3_1             1.36   1.36    1
    latch.XCA11     cap_mim_m3_1              1.5    1.5    1
    latch.XCA12     cap_mim_m3_1             1.69   1.69    1
    latch.XCA13     cap_mim_m3_1             1.91   1.91    1
    latch.XCA14     cap_mim_m3_1             2.14   2.14    1
    latch.XCA15     cap_mim_m3_1              3.4    3.4    1
    latch.XCA16     cap_mim_m3_1             2.88   2.88    1
    latch.XCA17     cap_mim_m3_1              4.7    4.7    1
    latch.XCA18     cap_mim_m3_1             4.48   4.48    1
    latch.XCA19     cap_mim_m3_1             9.74   9.74    1
    restorer.MP1    pfet_01v8                 1.5    0.5    1
    restorer.MP2    pfet_01v8                 1.5    0.5    1
    restorer.MP3    pfet_01v8                0.42      1    1
    restorer.MP4    pfet_01v8                   1    0.5    1
    restorer.MPI    pfet_01v8                0.42    0.5    1
    restorer.MN1    nfet_01v8                0.42      8    1
    restorer.MN1B   nfet_01v8                0.42      8    1
    restorer.MN2    nfet_01v8                0.42      1    1
    restorer.MN3    nfet_01v8                0.42      1    1
    restorer.MN4    nfet_01v8                   1    0.5    1
    restorer.MNI    nfet_01v8                0.42    0.5    1
    restorer.XCT    cap_mim_m3_1               15     15    1
    poweron.MH      pfet_01v8_lvt            0.42      1    1
    poweron.MP      pfet_01v8_lvt            0.42      8    1
    poweron.MQ      pfet_01v8_lvt            0.42     16    1
    poweron.MK      pfet_01v8                0.42      1    1
    poweron.MF      pfet_01v8_lvt               1      2    1
    poweron.MN      nfet_01v8                0.42      1    1
    poweron.MS      nfet_01v8                0.42      1    1
    poweron.MY      nfet_01v8_lvt               2    0.5    1
    poweron.MD      nfet_01v8                0.42    0.5    1
    poweron.MR      nfet_01v8                   1    0.5    1
    poweron.MZ      nfet_01v8                   1    0.5    1
    poweron.XCH     cap_mim_m3_1               10     10    1
    poweron.XCS     cap_mim_m3_1                5      5    1
    poweron.XCD     cap_mim_m3_1                3      3    1
}

# Generator options beyond the sizes. The input nfet's nc stripes carry no
# first metal along their length, which keeps nc off the gate fingers. The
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
    select area [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt
                           cap_mim_m3_1 mimcap} $model]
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
# the vshift, trip, s8 and vlatch tracks, then the tap string with the ratio
# capacitors over it. Each level follows the sizes below it. The power-on
# block stands east of all of it.
set talls  {restorer.MN1 restorer.MN1B}
set smalls {input.MNE input.MNF shifter.MNR shifter.MN2 shifter.MN3 shifter.MN4
            latch.MNL latch.MNS restorer.MNI restorer.MN2 restorer.MN3 restorer.MN4}

set height [expr {2 * [mos input.MN1 diff]}]
foreach name [concat $cancel input.MC] {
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
set s8_y [expr {$trip_y + 0.6}]
set band_y [expr {$s8_y + 0.45}]
set vlatch_y [expr {$s8_y + 0.8}]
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
lassign [gate input.MN1] sense_x

# MM's fingers and the cascode under MN1, gate contacts in one column
lassign [at input.MN1 0 0] - y
set y [expr {$y - [mos input.MN1 diff]}]
foreach name [concat $cancel input.MC] {
    set y [expr {$y - 0.27 - [mos $name diff]}]
    place $name [expr {$sense_x + [mos $name pad]}] $y 270
    set y [expr {$y - [mos $name diff]}]
}

# sense on the joined gate contacts of MN1 and MM, MN1's sources to a bar
# on the far side
set fingers [lindex $size(input.MN1) 3]
set pitch [expr {[mos input.MN1 contact 1] - [mos input.MN1 contact 0]}]
set span [expr {($fingers - 1) * $pitch / 2.0 + [mos input.MN1 padhalf]}]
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

# MM's stripes joined at its far end, trip leaves from there
set cancel_x [expr {[lindex [at $last 0 [expr {-[mos $last half]}]] 0] - 0.2}]
lassign [contact [lindex $cancel 0] 1] - y1
lassign [contact $last 0] - y2
set cancel_y [expr {($y1 + $y2) / 2.0}]
wire metal1 0.23 $cancel_x $y1 $cancel_x $y2
via via1 $cancel_x $cancel_y

set n0_y [expr {$pfet_base + 0.1}]
set drain_y [expr {$n0_y - 0.55}]

# MPP in its own vlatch ring, MNE under it, MNF beside
lassign [footprint input.MPP 90 1] x1 y1
place input.MPP [expr {$pair_right + $well_gap - $x1}] [expr {$pfet_base - $y1}] 90 1
lassign [at input.MPP 0 0] x
place input.MNE $x $small_y 90v
lassign [extent input.MNE] - - x1
lassign [footprint input.MNF 90v 0] x2
place input.MNF [expr {$x1 + 0.9 - $x2}] $small_y 90v
strap input.MPP 0 n [lindex [ringline input.MPP] 3]
column input.MPP input.MNE 0 1
lassign [contact input.MPP 0] x y
stack 1 3 $x $y
wire metal3 0.3 $x $y $x $vlatch_y

# MP1's load is MPB in the east block, so b1 drops from MP1's drain to the
# links in the nfet row.
lassign [extent input.MNF] - - x1
lassign [extent input.MPP] - - x2
lassign [footprint shifter.MP1 90 1] x3 y3
set x [expr {max($x1 + 1.0, $x2 + $well_gap - $x3)}]
place shifter.MP1 $x [expr {$pfet_base - $y3}] 90 1
lassign [extent shifter.MP1] - - first_right
strap shifter.MP1 0 n [lindex [ringline shifter.MP1] 3]
lassign [contact shifter.MP1 1] x y
wire metal1 0.23 $x $y $x [expr {$small_y + 1.4}]
lassign [gate shifter.MP1] x y
wire metal1 0.23 $x $y $x $n0_y

# y between MNE and MNF, b1 from the first inverter to MNF's gate
lassign [contact input.MNE 1] x1 y1
lassign [contact input.MNF 0] x2 y2
set x [expr {($x1 + $x2) / 2.0}]
via via1 $x1 $y1
via via1 $x2 $y2
wire metal2 0.3 $x1 $y1 $x $y1 $x $y2 $x2 $y2
lassign [gate input.MNF] x1 y1
lassign [contact shifter.MP1 1] x2
set y [expr {$small_y + 1.4}]
wire metal1 0.23 $x1 $y1 $x1 $y $x2 $y

# nc and n0 through the input column
lassign [contact input.MP1 1] nc_x top_y
for {set index 1} {$index < $fingers} {incr index 2} {
    lassign [contact input.MN1 $index] - y
    via mcon $nc_x $y
    via via1 $nc_x $y
}
lassign [contact input.MN1 [expr {$fingers - 1}]] - high_y
lassign [contact input.MC 1] - low_y
via via1 $nc_x $low_y
wire metal2 0.3 $nc_x $low_y $nc_x $high_y

set n0_x [expr {$nc_x - 1.0}]
lassign [contact input.MC 0] - low_y
via via1 $n0_x $low_y
via via1 $nc_x $top_y
wire metal2 0.3 $n0_x $low_y $n0_x $n0_y
wire metal2 0.3 $nc_x $n0_y $nc_x $top_y
foreach name {input.MPP input.MNF} {
    lassign [contact $name 1] x y
    wire metal1 0.23 $x $y $x $n0_y
    via via1 $x $n0_y
}
lassign [gate shifter.MP1] x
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

# The shifter's MNR stands beside MNI, gate contacts facing, and MN1B
# beside MN1. Each pushes the next column to the right.
set left [expr {$vdd_xa + 0.7}]
foreach {pfet nfet drains} {restorer.MPI restorer.MNI 1 restorer.MP1 restorer.MN2 0
                            restorer.MP2 restorer.MN1 1 restorer.MP3 restorer.MN3 1
                            restorer.MP4 restorer.MN4 1} {
    lassign [footprint $pfet 90 0] x1 - x2
    place $pfet [expr {$left - $x1}] $vdd_y 90
    set left [expr {$left + $x2 - $x1 + 0.6}]
    lassign [at $pfet 0 0] x
    place $nfet $x [nfet_y $nfet] 90v
    column $pfet $nfet $drains [expr {$nfet ne "restorer.MN1"}]
    if {$nfet eq "restorer.MNI"} {
        lassign [gate restorer.MNI] x
        lassign [footprint shifter.MNR 90h 0] x1
        place shifter.MNR [expr {$x + 0.45 - $x1}] $small_y 90h
        lassign [extent shifter.MNR] - - x2
        lassign [footprint restorer.MN2 90v 0] x3
        lassign [footprint restorer.MP1 90 0] x4
        set left [expr {max($left, $x2 + 0.5 - $x3 + $x4)}]
    }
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
foreach name {restorer.MPI restorer.MP1 restorer.MP3 restorer.MP4} {
    strap $name 0 n $short_y2
}

# clear, b1 and clearb at MNI and MNR
lassign [gate restorer.MNI] x1 y1
lassign [gate shifter.MNR] x2
lassign [gate restorer.MN2] x3
rect metal1 $x1 [expr {$y1 - 0.115}] $x2 [expr {$y1 + 0.115}]
via via1 $x1 $y1
via via1 $x3 $y1
wire metal2 0.3 $x1 $y1 $x3 $y1
lassign [contact shifter.MNR 0] x y
wire metal1 0.23 $x $y $x [expr {$small_y + 1.4}]
via via1 $x [expr {$small_y + 1.4}]
lassign [contact shifter.MNR 1] x y
wire metal1 0.23 $x $y $x $rail_y
lassign [gate input.MNE] x1
lassign [contact restorer.MNI 1] x2
set y [expr {$small_y + 1.9}]
via via1 $x1 $y
via via1 $x2 $y
wire metal2 0.3 $x1 $y $x2 $y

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
set previous shifter.MP1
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

# b1 on to MPB
lassign [gate shifter.MN2] b1_x
set b1_y $inner_top
via via1 $b1_x $b1_y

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

# s8 down beside the load pair and under MN1 to the cascode gate, which
# keeps it off sense and bias
set x [node_x 8]
lassign [extent input.MPP] x2
set s8_x [expr {($pair_right + $x2) / 2.0}]
lassign [gate input.MC] gate_x gate_y
wire metal1 0.23 $x $lead(8) $x $s8_y
via via1 $x $s8_y
wire metal2 0.3 $x $s8_y $s8_x $s8_y
via via2 $s8_x $s8_y
wire metal3 0.3 $s8_x $s8_y $s8_x $gate_y $gate_x $gate_y
stack 1 3 $gate_x $gate_y

# vss: rail, left edge and the dummy at the low end of the string
lassign [contact latch.dummy_left 0] x y
wire metal1 0.4 0.2 $rail_y 0.2 $y $x $y

# ----------------------------------------------------------------------------
# Power-on block
# ----------------------------------------------------------------------------

# A corridor east of the trip capacitor brings vdd on metal 1, b1 on metal 2,
# trip and vlatch on metal 3, and the leads of CS and CD on metal 4.
lassign [extent restorer.XCT] - cap_y1 cap_x2
lassign [extent latch.dummy_right] - - tap_x2
set corridor [expr {max($cap_x2, $tap_x2)}]
set supply_x [expr {$corridor + 0.6}]
set b1_cx [expr {$corridor + 1.3}]
set trip_cx [expr {$b1_cx + 0.8}]
set vlatch_cx [expr {$trip_cx + 0.9}]
set armed_x [expr {$vlatch_cx + 0.8}]
set disarm_x [expr {$armed_x + 0.8}]
set east_x1 [expr {$disarm_x + 0.8}]

# Nets cross under the block on metal 2. The nfets reach the lower set of
# tracks and the pfets the upper set, which keeps their first-metal lines
# apart.
set east_y [expr {$rail_y + 2.8}]
set below_y [expr {$east_y - 1.2}]
foreach {net level} {foot 0 trip 1 disarm 2 armed 3 vdd 4} {
    set nfet_track($net) [expr {$east_y + 1.2 + 0.6 * $level}]
    set nfet_reach($net) {}
}
foreach {net level} {trip 3 disarm 2 armed 1 vdd 0} {
    set pfet_track($net) [expr {$inner_top - 0.6 * $level}]
    set pfet_reach($net) {}
}

proc drop {x y level} {
    wire metal1 0.23 $x $y $x $level
    via via1 $x $level
}

proc track {y xs} {
    wire metal2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Upright pfets in one ring with their bottoms in line, giving the ring's
# far corner
proc well_row {names x1 y1} {
    set left [expr {$x1 + 0.7}]
    set top $y1
    foreach name $names {
        lassign [footprint $name 90 0] fx1 - fx2
        set y [expr {$y1 + 0.425 + [mos $name diff]}]
        place $name [expr {$left - $fx1}] $y 90
        set left [expr {$left + $fx2 - $fx1 + 0.6}]
        set top [expr {max($top, $y + [mos $name diff])}]
    }
    list [expr {[lindex [extent [lindex $names end]] 2] + 0.5}] [expr {$top + 0.425}]
}

set vdd_ring_y1 [expr {$pfet_base + $ring_inset}]
lassign [well_row {poweron.MF poweron.MK} $east_x1 $vdd_ring_y1] vdd_ring_x2 vdd_ring_y2
ring n $east_x1 $vdd_ring_y1 $vdd_ring_x2 $vdd_ring_y2 {l}
set held_x1 [expr {$vdd_ring_x2 + $well_gap + 2 * $ring_inset}]
lassign [well_row {poweron.MQ poweron.MP poweron.MH} $held_x1 $vdd_ring_y1] held_x2 held_y2
ring n $held_x1 $vdd_ring_y1 $held_x2 $held_y2 {r}
foreach {name ring_top} [list poweron.MF $vdd_ring_y2 poweron.MK $vdd_ring_y2 poweron.MQ $held_y2 \
                             poweron.MP $held_y2 poweron.MH $held_y2] {
    strap $name 0 n $ring_top
}

# MH is a diode onto the held ring.
lassign [gate poweron.MH] x y
rect locali [expr {$x - 0.085}] $vdd_ring_y1 [expr {$x + 0.085}] $y

foreach {name net} {poweron.MF trip poweron.MK armed poweron.MQ disarm poweron.MP disarm poweron.MH vdd} {
    lassign [contact $name 1] x y
    drop $x $y $pfet_track($net)
    lappend pfet_reach($net) $x
}
foreach {name net} {poweron.MF armed poweron.MK disarm poweron.MQ armed poweron.MP vdd} {
    lassign [gate $name] x y
    drop $x $y $pfet_track($net)
    lappend pfet_reach($net) $x
}

# nfets in the shared substrate ring, each stripe to the track on its side
set left [expr {$east_x1 + 0.8}]
foreach name {poweron.MZ poweron.MR poweron.MN poweron.MS poweron.MD poweron.MY} {
    lassign [footprint $name 90v 0] x1 - x2
    place $name [expr {$left - $x1}] $east_y 90v
    set left [expr {$left + $x2 - $x1 + 0.9}]
}
foreach {name net} {poweron.MR disarm poweron.MN disarm poweron.MS foot poweron.MD armed poweron.MY foot} {
    lassign [contact $name 1] x y
    drop $x $y $nfet_track($net)
    lappend nfet_reach($net) $x
}
foreach {name net} {poweron.MR trip poweron.MN vdd poweron.MS armed poweron.MD disarm poweron.MY foot} {
    lassign [gate $name] x y
    drop $x $y $nfet_track($net)
    lappend nfet_reach($net) $x
}
set rearm_x {}
set mid_x {}
set foot_x {}
foreach {name net} {poweron.MZ rearm_x poweron.MR rearm_x poweron.MN mid_x poweron.MS mid_x poweron.MD foot_x} {
    lassign [contact $name 0] x y
    drop $x $y $below_y
    lappend $net $x
}
lassign [gate poweron.MZ] x y
drop $x $y $below_y
lappend rearm_x $x
lassign [contact poweron.MY 0] x y
wire metal1 0.23 $x $y $x $rail_y

# foot rises between MD and MY
lassign [extent poweron.MD] - - x1
lassign [extent poweron.MY] x2
set x [expr {($x1 + $x2) / 2.0}]
via via1 $x $below_y
drop $x $below_y $nfet_track(foot)
lappend foot_x $x
lappend nfet_reach(foot) $x
foreach xs [list $rearm_x $mid_x $foot_x] {
    track $below_y $xs
}

# vlatch from its track down to MZ
lassign [contact poweron.MZ 1] x y
wire metal1 0.23 $x $y $x $nfet_track(foot)
stack 1 3 $x $nfet_track(foot)
wire metal3 0.3 $vlatch_cx $vlatch_y $vlatch_cx $nfet_track(foot) $x $nfet_track(foot)
rect metal3 $top_x [expr {$vlatch_y - 0.15}] [expr {$vlatch_cx + 0.15}] [expr {$vlatch_y + 0.15}]

# trip from the trip capacitor's bottom plate, both levels
set y [expr {max($cap_y1 + 0.6, $pfet_track(trip) + 0.8)}]
wire metal3 0.5 [expr {$cap_x2 - 0.5}] $y $trip_cx $y $trip_cx $nfet_track(trip)
foreach level [list $pfet_track(trip) $nfet_track(trip)] {
    via via2 $trip_cx $level
}
lappend pfet_reach(trip) $trip_cx
lappend nfet_reach(trip) $trip_cx

# vdd leaves the trip capacitor's top plate under its lower edge, because
# the bottom plate's contacts take the east side. The vias stand clear of
# the bottom plate, which is trip.
lassign [at restorer.XCT 0 0] x y
set x [expr {$x + [side restorer.XCT] / 2.0 - 1.5}]
set supply_y [expr {$cap_y1 - 0.6}]
set y2 [expr {$vdd_ring_y1 + 1.5}]
wire metal4 0.5 $x $y $x $supply_y $supply_x $supply_y
stack 1 4 $supply_x $supply_y
wire metal1 0.23 $supply_x $supply_y $supply_x $y2 $east_x1 $y2
wire metal1 0.23 $east_x1 $vdd_ring_y1 $east_x1 $nfet_track(vdd)
via via1 $east_x1 $pfet_track(vdd)
via via1 $east_x1 $nfet_track(vdd)
lappend pfet_reach(vdd) $east_x1
lappend nfet_reach(vdd) $east_x1

# disarm and armed rise at the foot of their capacitor leads
foreach net {disarm armed} {
    set x [set ${net}_x]
    stack 1 4 $x $pfet_track($net)
    drop $x $pfet_track($net) $nfet_track($net)
    lappend pfet_reach($net) $x
    lappend nfet_reach($net) $x
}
foreach net {trip disarm armed vdd} {
    track $pfet_track($net) $pfet_reach($net)
}
foreach net {foot trip disarm armed vdd} {
    track $nfet_track($net) $nfet_reach($net)
}

# MPB in its own b1 well over the rings. Sources strap to the ring, the gate
# contacts join along the top and meet the first source stripe.
lassign [footprint shifter.MPB 0 1] x1 y1
place shifter.MPB [expr {$east_x1 - $x1}] [expr {$held_y2 + $ring_inset + $well_gap - $y1}] 0 1
set count [lindex $size(shifter.MPB) 3]
set ring_bottom [lindex [ringline shifter.MPB] 1]
for {set index 0} {$index <= $count} {incr index 2} {
    lassign [contact shifter.MPB $index] x y
    rect locali [expr {$x - 0.085}] $ring_bottom [expr {$x + 0.085}] $y
}
lassign [at shifter.MPB 0 [mos shifter.MPB pad]] - bar_y
set pitch [expr {[mos shifter.MPB contact 1] - [mos shifter.MPB contact 0]}]
lassign [contact shifter.MPB 0] x1 y
lassign [contact shifter.MPB $count] x2
set stripe_top [expr {$y + [mos shifter.MPB half] - 0.3}]
wire metal1 0.23 $x1 $stripe_top $x1 $bar_y [expr {$x2 - $pitch / 2.0}] $bar_y
via via1 $x1 $bar_y
wire metal2 0.3 $b1_x $b1_y $b1_cx $b1_y $b1_cx $bar_y $x1 $bar_y

# MPB's drains on a metal 2 bar to the vss line at the east edge
set sink_y [expr {$y - [mos shifter.MPB half] + 0.6}]
for {set index 1} {$index < $count} {incr index 2} {
    lassign [contact shifter.MPB $index] x
    via via1 $x $sink_y
}

# CD and CS sit over MPB and lead west. CH sits above them and leads east
# to the held ring. The bottom plates meet the vss line.
lassign [footprint poweron.XCD 0 0] x1 y1 x2 y2
set mim_x [expr {$east_x1 + 0.3}]
set mim_y [expr {[lindex [extent shifter.MPB] 1] + 0.3}]
place poweron.XCD [expr {$mim_x - $x1}] [expr {$mim_y - $y1}] 0
set cd_right [expr {$mim_x + $x2 - $x1}]
lassign [footprint poweron.XCS 0 0] x1 y1 x2 y2
place poweron.XCS [expr {$cd_right + $cap_gap - $x1}] [expr {$mim_y - $y1}] 0
lassign [extent poweron.XCS] - - cs_right cs_top
lassign [footprint poweron.XCH 180 0] x1 y1
place poweron.XCH [expr {$mim_x - $x1}] [expr {$cs_top + $mim_clear - $y1}] 180
lassign [extent poweron.XCH] - ch_y1 ch_right

lassign [at poweron.XCD 0 0] x y
wire metal4 0.5 [expr {$x - [side poweron.XCD] / 2.0 + 0.5}] $y $disarm_x $y $disarm_x $pfet_track(disarm)
lassign [at poweron.XCS 0 0] x y
lassign [extent poweron.XCD] - - - y
set y [expr {$y + 0.6}]
wire metal4 0.5 [expr {$x - [side poweron.XCS] / 2.0 + 0.5}] $y $armed_x $y $armed_x $pfet_track(armed)

set held_x [expr {max($cs_right, $ch_right) + 0.6}]
set vss_x [expr {max($held_x, $held_x2) + 0.9}]
lassign [at poweron.XCH 0 0] x y
set land_y [expr {$vdd_ring_y2 + 1.0}]
wire metal4 0.5 [expr {$x + [side poweron.XCH] / 2.0 - 0.5}] $y $held_x $y $held_x $land_y $held_x2 $land_y
stack 1 4 $held_x2 $land_y

wire metal3 0.5 $vss_x $y $vss_x $rail_y
rect metal3 [expr {$x + [side poweron.XCH] / 2.0 + 0.05}] [expr {$y - 0.5}] $vss_x [expr {$y + 0.5}]
lassign [at poweron.XCS 0 0] x y
rect metal3 [expr {$x + [side poweron.XCS] / 2.0 + 0.05}] [expr {$y - 0.5}] $vss_x [expr {$y + 0.5}]
lassign [extent poweron.XCD] - y1 x1 y2
lassign [extent poweron.XCS] x2
rect metal3 [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2
lassign [contact shifter.MPB 1] x
wire metal2 0.3 $x $sink_y $vss_x $sink_y
via via2 $vss_x $sink_y
stack 1 3 $vss_x $rail_y

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

set right $vss_x
foreach name [concat input.MN1 $talls $smalls] {
    set right [expr {max($right, [lindex [extent $name] 2])}]
}
foreach name [array names inst poweron.M*] {
    if {[lindex $size($name) 0] in {nfet_01v8 nfet_01v8_lvt}} {
        set right [expr {max($right, [lindex [extent $name] 2])}]
    }
}
ring p 1.0 $rail_y [expr {$right + 0.6}] $nfet_top {b}
rect metal1 0 [expr {$rail_y - 0.15}] 1.6 [expr {$rail_y + 0.15}]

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
