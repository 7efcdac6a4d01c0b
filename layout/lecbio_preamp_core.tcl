# Preamp core layout

# The whole drawing runs under catch, so that a Tcl error ends Magic with a
# non-zero code instead of an idle prompt.
set failed [catch {

# clear earlier cells, since load would take up an earlier run's cell
set out build/layout
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag *.ext] {
    file delete $old
}
cd $out
load lecbio_preamp_core
catch {cellname delete "(UNNAMED)"}
snap internal
box values 0 0 0 0

# paint helpers, coordinates in um
proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# TopMetal1 must enclose TopVia1 by 0.42 um, more than the contact gives
proc via {type x y} {
    set size [dict get {via1 0.3 via2 0.3 via3 0.3 via4 0.3 via5 0.8 via6 2.0} $type]
    if {$type eq "via5"} {rect metal6 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]}
    rect $type [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# horizontal Metal2 and vertical Metal3 wires
proc hwire {y x0 x1 {width 0.3}} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    rect metal2 [expr {$x0 - 0.25}] [expr {$y - $width / 2}] [expr {$x1 + 0.25}] [expr {$y + $width / 2}]
}

proc vwire {x y0 y1 {width 0.3}} {
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect metal3 [expr {$x - $width / 2}] [expr {$y0 - 0.25}] [expr {$x + $width / 2}] [expr {$y1 + 0.25}]
}

# vertical stub from a Metal2 point to a Metal2 track
proc stub {x y0 y1} {
    via via2 $x $y0
    via via2 $x $y1
    vwire $x $y0 $y1
}

proc label_at {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# place one generator device with its lower left corner at x y
# Returns a dict with the centre, size, finger pitch and gate contact offset.
proc device {name type x y w l nf args} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    # The generator's vias on the contacts come too close to its gate bridge
    # and leave too little Metal2 on narrow devices, so the script adds its own.
    set extra {viasrc 0 viadrn 0}
    if {$nf > 1} {lappend extra conn_gates 1}
    magic::gencell sg13g2::$type $name w $w l $l nf $nf {*}$extra {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    # narrow devices take a dog-bone contact, which moves the contacts out
    if {$w < 0.3 - 0.0005} {set pitch [expr {$l + 0.44}]} else {set pitch [expr {$l + 0.38}]}
    set gate [expr {$w / 2.0 + 0.22}]
    if {$w < 0.16} {set gate [expr {$gate + 0.01}]}
    return [dict create cx [expr {($x0 + $x1) / 2.0}] cy [expr {($y0 + $y1) / 2.0}] \
        x0 $x0 y0 $y0 x1 $x1 y1 $y1 pitch $pitch gate $gate nf $nf]
}

# x of source or drain contact number index, counted from the left
proc sdx {dev index} {
    dict with dev {}
    return [expr {$cx - $nf * $pitch / 2.0 + $index * $pitch}]
}

# substrate and well tie strips
proc ptap {x0 y0 x1 y1} {
    rect psd [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    rect psc $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}

proc ntap {x0 y0 x1 y1 {kind nsc}} {
    set diff [dict get {nsc nsd hvnsc hvnsd} $kind]
    rect $diff [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    rect $kind $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}

# net trunks
# Inside the amplifier, wires run horizontal on Metal2 and vertical on Metal3.
# Trunks on the left carry every net, and four rails repeat on the right.
set spine_nets {VSS VDD OUT FB VREF VG MODE_BUF MODE_INV VTAIL VCASN VCASP
    DP DM NX NY NSW PD PX PSW TAIL SHIFT GFB RS RSB RP RPB}
set index 0
foreach net $spine_nets {
    set trunk($net) [expr {23.0 + 0.8 * $index}]
    incr index
}
foreach net {VSS VDD VG VREF RS RSB} x {221.0 222.0 223.0 224.0 225.0 225.8} {
    set right($net) $x
}
# rails of the restore switch beside NM, mirror images of the right rails
foreach net {VSS VREF RS RSB} {
    set left($net) [expr {226.2 - $right($net)}]
}
set top_y 0.0

# connect a track to its trunk
proc to_trunk {net y x} {
    global trunk
    hwire $y $trunk($net) $x
    via via2 $trunk($net) $y
}

proc to_right {net y x} {
    global right
    hwire $y $x $right($net)
    via via2 $right($net) $y
}

# tracks of a channel, one a net, from the bottom
proc channel {y0 nets} {
    set tracks [dict create]
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$y0 + 0.5 + 0.8 * $index}]
        incr index
    }
    return $tracks
}

proc channel_height {nets} {
    return [expr {0.6 + 0.8 * [llength $nets]}]
}

# single-finger pins, jogged out on Metal1 so that stubs clear the gate
# A short gate brings its contact pad close to the pins, so the jog of a short
# device starts on the outer half of the pin (inset below zero).
proc jog {x y dir {inset 0.08}} {
    set end [expr {$x + $dir * 0.75}]
    set inner [expr {$x - $dir * $inset}]
    set outer [expr {$end + $dir * 0.15}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.15}] [expr {max($inner, $outer)}] [expr {$y + 0.15}]
    lift $end $y
    return $end
}

# Metal1 up to Metal3, with enough Metal2 for its minimum area
proc lift {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.28}] [expr {$x + 0.15}] [expr {$y + 0.28}]
    via via2 $x $y
}

# mirror unit row: drain at the left end, source at the right, gate strip on top
proc unit_row {name type y w l nf drain gate rail} {
    global trunk right
    set dev [device $name $type 52.0 $y $w $l $nf]
    set cy [dict get $dev cy]
    set left [sdx $dev 0]
    set end [sdx $dev $nf]
    set railx $right($rail)
    rect metal1 [expr {$left - 1.35}] [expr {$cy - 0.15}] [expr {$left + 0.1}] [expr {$cy + 0.15}]
    via via1 [expr {$left - 1.2}] $cy
    to_trunk $drain $cy [expr {$left - 1.2}]
    set gy [expr {$cy + [dict get $dev gate]}]
    to_trunk $gate $gy [expr {$left + 1.0}]
    rect metal1 [expr {$end - 0.1}] [expr {$cy - 0.15}] [expr {$end + 1.35}] [expr {$cy + 0.15}]
    via via1 [expr {$end + 1.2}] $cy
    hwire $cy [expr {$end + 1.2}] $railx
    via via2 $railx $cy

    # a dummy has every finger shorted, so that LVS drops it
    if {$drain eq $rail && $gate eq $rail} {
        rect metal1 $left [expr {$cy - 0.15}] $end [expr {$cy + 0.15}]
    }
    return $dev
}

# global tracks join the right rails to the spine
# The tracks of the restore switches' nets reach the left rails too.
set y 1.0
foreach net {VSS VDD VG VREF RS RSB} {
    to_trunk $net $y $right($net)
    via via2 $right($net) $y
    if {[info exists left($net)]} {
        hwire $y $left($net) $trunk($net)
        via via2 $left($net) $y
        set left_low($net) $y
    }
    set y [expr {$y + 0.8}]
}

# tie strip across a mirror block, joined to its rail on the right
proc tie_strip {kind net x1 y} {
    $kind 52.2 [expr {$y + 0.95}] $x1 [expr {$y + 1.25}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$y + 0.95}] [expr {$x1 + 1.6}] [expr {$y + 1.25}]
    via via1 [expr {$x1 + 1.4}] [expr {$y + 1.1}]
    to_right $net [expr {$y + 1.1}] [expr {$x1 + 1.4}]
}

# rows of mirror units with a tie strip every six rows
# Each row is a unit's name, drain and gate. The units are 10 um long and advance y.
proc mirror_block {rows type width fingers offset rail tie x1} {
    global y
    set count 0
    foreach row $rows {
        if {$count % 6 == 0} {
            tie_strip $tie $rail $x1 $y
            set y [expr {$y + 2.2}]
        }
        lassign $row name drain gate
        unit_row $name $type [expr {$y + $offset}] $width 10 $fingers $drain $gate $rail
        set y [expr {$y + 2.2}]
        incr count
    }
    tie_strip $tie $rail $x1 $y
}

# NMOS mirror units
# Each unit is one device of fifteen fingers whose inner contacts carry only
# their own Metal1, so it extracts as the series chain of the schematic.
set nrows {
    {XM3DUMMY VSS VSS} {XM3A DP DP} {XM4A DM DM} {XM4B DM DM} {XM3B DP DP} {XM3C DP DP} {XM4C DM DM}
    {XM4D DM DM} {XM3D DP DP} {XM3E DP DP} {XM4E DM DM} {XM4DUMMY VSS VSS}
    {XM5DUMMY VSS VSS} {XM6A NX NSW} {XM8A NY DM} {XM8B NY DM} {XM6B NX NSW} {XM5 NX DP} {XM8C NY DM}
    {XM8D NY DM} {XM6C NX NSW} {XM6D NX NSW} {XM8E NY DM} {XM8DUMMY VSS VSS}
}
puts "preamp layout: NMOS mirror, [llength $nrows] units"
set y 5.0
mirror_block $nrows sg13_lv_nmos 0.9 15 0.28 VSS ptap 207.8
set y [expr {$y + 3.0}]

# single-finger device with its pins stubbed up to a channel
# Pins are the drain, gate and source nets. Flip puts the drain on the right.
proc small_device {name type x y w l pins tracks {flip 0} {inset 0.08}} {
    set dev [device $name $type $x $y $w $l 1]
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    dict with dev {}
    set side [expr {$flip ? 1 : -1}]
    lassign $pins drain gate_net source
    set drain_x [jog [expr {$cx + $side * $pitch / 2.0}] $cy $side $inset]
    set source_x [jog [expr {$cx - $side * $pitch / 2.0}] $cy [expr {-$side}] $inset]
    stub $drain_x $cy [dict get $tracks $drain]
    stub $source_x $cy [dict get $tracks $source]
    stub $cx [expr {$cy + $gate}] [dict get $tracks $gate_net]
    return $dev
}

# span of each track, so that it is drawn once from its trunk
proc reach {tracks_var net x} {
    upvar $tracks_var extent
    if {![dict exists $extent $net]} {
        dict set extent $net [list $x $x]
    } else {
        lassign [dict get $extent $net] lo hi
        dict set extent $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
}

# row of single-finger devices centred on row_cy, each entry name type x w l pins
proc place_row {extent_var row_cy tracks devices {inset 0.08}} {
    upvar $extent_var extent
    set placed {}
    foreach {name type x w l pins} $devices {
        set probe [device probe $type 0 0 $w $l 1]
        set height [expr {[dict get $probe y1] - [dict get $probe y0]}]
        select cell probe
        delete
        set dev [small_device $name $type $x [expr {$row_cy - $height / 2.0}] $w $l $pins $tracks 0 $inset]
        foreach net $pins {reach extent $net [expr {[dict get $dev x1] + 1.0}]}
        lappend placed $dev
    }
    return $placed
}

# Metal2 pads on both gate contacts of a short device, for the minimum Metal2 area
proc gate_pads {dev} {
    dict with dev {}
    foreach sign {-1 1} {
        set gy [expr {$cy + $sign * $gate}]
        rect metal2 [expr {$cx - 0.2}] [expr {$gy - 0.2}] [expr {$cx + 0.2}] [expr {$gy + 0.2}]
    }
}

# draw tracks from the left trunks to the farthest stub
proc draw_tracks {tracks extent} {
    global trunk
    dict for {net y} $tracks {
        if {![dict exists $extent $net]} continue
        lassign [dict get $extent $net] lo hi
        if {[info exists trunk($net)]} {
            to_trunk $net $y $hi
        } else {
            hwire $y $lo $hi
        }
    }
}

# NMOS switches, cascodes and level-shift sinks
puts "preamp layout: NMOS row"
ptap 54.0 [expr {$y + 0.2}] 114.0 [expr {$y + 0.5}]
set tap_y [expr {$y + 0.35}]
set y [expr {$y + 1.8}]
set nets {OUT VCASN NX PD NY NSW MODE_BUF DP PSW MODE_INV VSS SHIFT GFB}
set tracks [channel [expr {$y + 11.3}] $nets]
set row_cy [expr {$y + 5.37}]
set extent [dict create]
place_row extent $row_cy $tracks {
    XM7 sg13_lv_nmos 56.0 10 2 {OUT VCASN NX}
    XM9 sg13_lv_nmos 64.0 10 2 {PD VCASN NY}
    XS1 sg13_lv_nmos 72.0 0.15 1 {NSW MODE_BUF DP}
    XS4 sg13_lv_nmos 78.0 0.15 1 {PSW MODE_BUF PD}
    XS2 sg13_hv_nmos 90.0 0.3 1 {NSW MODE_INV VSS}
    XLN1 sg13_hv_nmos 100.0 4 2 {SHIFT SHIFT VSS}
    XLN2 sg13_hv_nmos 108.0 4 2 {GFB SHIFT VSS}
}
rect metal1 53.0 [expr {$tap_y - 0.15}] 54.2 [expr {$tap_y + 0.15}]
lift 53.2 $tap_y
stub 53.2 $tap_y [dict get $tracks VSS]
reach extent VSS 53.2
draw_tracks $tracks $extent
set y [expr {$y + 11.3 + [channel_height $nets]}]

# input pair
# Eight devices of 25 fingers, XM1 (A) and XM2 (B) in a common-centroid
# pattern of two columns and four rows, in one NWell on TAIL.
puts "preamp layout: input pair, 200 fingers"
set xc 113.1
# Track order sets how each input node couples to the two drains. These two
# orders, the second above the top row, leave NM and NP within 1 fF in the
# extraction.
set pair_nets {NP DM DP NM}
set pair_nets_top {NM DP DM NP}
set pair_x0 [expr {$xc - 48.54 - 1.5}]
set pair_x1 [expr {$xc + 48.54 + 1.5}]
set pair_bottom $y
set layout_rows {{A B down} {B A up} {B A down} {A B up}}
set pair_role(A) {DP NP}
set pair_role(B) {DM NM}
set channels {}
set pair_tracks {}
lappend pair_tracks [channel $y $pair_nets]
set y [expr {$y + [channel_height $pair_nets] + 0.2}]
set row_index 0
foreach row $layout_rows {
    lassign $row left_role right_role drain_dir
    set devs {}
    foreach r [list $left_role $right_role] x [list $pair_x0 [expr {$xc + 1.5}]] column {0 1} {
        lappend devs [list $r [device XP${row_index}$column sg13_hv_pmos $x $y 10 1.5 25]]
    }
    set y [expr {$y + 11.24}]
    # channel above this row
    if {$row_index % 2 == 0} {
        set tail_y [expr {$y + 1.2}]
        ntap [expr {$pair_x0 + 0.5}] [expr {$tail_y - 0.15}] [expr {$pair_x1 - 0.5}] [expr {$tail_y + 0.15}] hvnsc
        rect metal1 [expr {$pair_x0 - 1.0}] [expr {$tail_y - 0.15}] [expr {$pair_x0 + 0.6}] [expr {$tail_y + 0.15}]
        via via1 [expr {$pair_x0 - 0.8}] $tail_y
        to_trunk TAIL $tail_y [expr {$pair_x1 - 0.5}]
        set above [dict create TAIL $tail_y]
        set y [expr {$y + 2.4}]
    } else {
        set above [channel [expr {$y + 0.2}] [expr {$row_index == 3 ? $pair_nets_top : $pair_nets}]]
        lappend pair_tracks $above
        set y [expr {$y + [channel_height $pair_nets] + 0.4}]
    }
    set below [lindex $pair_tracks end-[expr {$row_index % 2 == 0 ? 0 : 1}]]
    if {$row_index % 2 == 1} {set below [dict create TAIL $last_tail]}
    foreach entry $devs {
        lassign $entry r dev
        lassign $pair_role($r) drain gate
        set cy [dict get $dev cy]
        set gy [dict get $dev gate]
        if {$drain_dir eq "down"} {
            set signal $below
            set supply $above
            set gate_y [expr {$cy - $gy}]
        } else {
            set signal $above
            set supply $below
            set gate_y [expr {$cy + $gy}]
        }
        for {set k 0} {$k <= 25} {incr k} {
            set x [sdx $dev $k]
            lift $x $cy
            if {$k % 2 == 0} {
                stub $x $cy [dict get $signal $drain]
            } else {
                stub $x $cy [dict get $supply TAIL]
            }
        }
        foreach k {0 12 24} {
            stub [expr {[sdx $dev $k] + 0.94}] $gate_y [dict get $signal $gate]
        }
    }
    if {$row_index % 2 == 0} {set last_tail $tail_y}
    incr row_index
}
rect nwell [expr {$pair_x0 - 1.5}] [expr {$pair_bottom + [channel_height $pair_nets]}] \
    [expr {$pair_x1 + 1.5}] [expr {$y - [channel_height $pair_nets] - 0.2}]
set pair_top $y

# pair tracks run to the trunks and to the input node lines
set nm_x 16.5
set np_x [expr {2 * $xc - $nm_x}]
foreach tracks $pair_tracks {
    to_trunk DP [dict get $tracks DP] $pair_x1
    to_trunk DM [dict get $tracks DM] $pair_x1
    hwire [dict get $tracks NM] $nm_x $pair_x1
    via via2 $nm_x [dict get $tracks NM]
    hwire [dict get $tracks NP] $pair_x0 $np_x
    via via2 $np_x [dict get $tracks NP]
}
set nm_low [dict get [lindex $pair_tracks 0] NM]
set np_low [dict get [lindex $pair_tracks 0] NP]

# feedback pseudo-resistors
# XRnA and XRnB on the left and the two halves of XRp on the right are mirror
# images about the pair's axis, each in its own NWell with its tie below.
puts "preamp layout: pseudo-resistors"
set pr_nets {IN VG VREF MID FB GFB}
set y [expr {$y + 2.2}]
set tracks [channel [expr {$y + 2.3}] $pr_nets]
set left_xs [dict create]
set right_xs [dict create]
foreach {name x flip drain gate_pin source well} {
    XRnA 66.1 0 IN VG MID VREF
    XRnB 82.1 0 FB GFB MID FB
    XRpM2 132.18 1 VREF VG MID VREF
    XRpM1 148.18 1 IN VG MID VREF
} {
    set dev [small_device $name sg13_hv_pmos $x $y 0.3 10 [list $drain $gate_pin $source] $tracks $flip]
    dict with dev {}
    set tap_y [expr {$y0 - 1.2}]
    rect nwell $x0 [expr {$tap_y - 1.0}] $x1 $y1
    ntap [expr {$x0 + 1.0}] [expr {$tap_y - 0.15}] [expr {$x1 - 1.0}] [expr {$tap_y + 0.15}] hvnsc
    set tie_x [expr {$cx - 2.5}]
    lift $tie_x $tap_y
    stub $tie_x $tap_y [dict get $tracks $well]
    if {$flip} {set side right_xs} else {set side left_xs}
    foreach net [list $drain $gate_pin $source $well] {
        reach $side $net [expr {$flip ? $x0 - 1.0 : $x1 + 1.0}]
    }
}
foreach net {VG VREF FB GFB} {
    if {[dict exists $left_xs $net]} {to_trunk $net [dict get $tracks $net] [lindex [dict get $left_xs $net] 1]}
}
foreach net {VG VREF} {
    to_right $net [dict get $tracks $net] [lindex [dict get $right_xs $net] 0]
}
hwire [dict get $tracks MID] 76.0 96.0
hwire [dict get $tracks MID] [expr {2 * $xc - 96.0}] [expr {2 * $xc - 76.0}]
hwire [dict get $tracks IN] $nm_x 80.0
via via2 $nm_x [dict get $tracks IN]
hwire [dict get $tracks IN] [expr {2 * $xc - 80.0}] $np_x
via via2 $np_x [dict get $tracks IN]
set nm_high [dict get $tracks IN]
vwire $nm_x $nm_low $nm_high
vwire $np_x $np_low $nm_high
set y [expr {$y + 2.3 + [channel_height $pr_nets] + 1.0}]

# input-node restore switches
# S1 beside NM and S2 beside NP are mirror images about the pair's axis. Each
# device of S2 is S1's turned sideways at the mirrored place, and every wire of
# S2 is S1's mirrored, so that both nodes see the same diffusion and wiring.
# Positions u count from the left edge for S1 and from the right edge for S2.
puts "preamp layout: restore switches"
proc mx {side u} {
    global xc
    return [expr {$side > 0 ? $u : 2 * $xc - $u}]
}

proc mrect {side layer u0 y0 u1 y1} {
    set x0 [mx $side $u0]
    set x1 [mx $side $u1]
    rect $layer [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1
}

# one transmission gate, NMOS below with its substrate tie, PMOS above in its NWell on VREF
proc restore_switch {side node node_u nname pname y} {
    global xc
    set u0 8.0
    set top $y
    foreach {name type gate_net} [list $nname sg13_hv_nmos RS $pname sg13_hv_pmos RSB] {
        set l [expr {$type eq "sg13_hv_nmos" ? 0.45 : 0.4}]
        set w [expr {$type eq "sg13_hv_nmos" ? 0.3 : 1.0}]
        set probe [device probe $type 0 0 $w $l 1]
        set width [expr {[dict get $probe x1] - [dict get $probe x0]}]
        set height [expr {[dict get $probe y1] - [dict get $probe y0]}]
        select cell probe
        delete
        if {$type eq "sg13_hv_pmos"} {
            # NWell tie below the device, joined to the VREF rail on Metal1
            set tap_y [expr {$top + 0.6}]
            mrect $side nwell [expr {$u0 - 1.0}] [expr {$tap_y - 1.0}] [expr {$u0 + $width + 1.0}] [expr {$tap_y + 2.4 + $height}]
            lassign [list [mx $side $u0] [mx $side [expr {$u0 + $width}]]] a b
            ntap [expr {min($a, $b)}] [expr {$tap_y - 0.15}] [expr {max($a, $b)}] [expr {$tap_y + 0.15}] hvnsc
            mrect $side metal1 [expr {[rail_x_u $side VREF] - 0.2}] [expr {$tap_y - 0.15}] $u0 [expr {$tap_y + 0.15}]
            lift [mx $side [rail_x_u $side VREF]] $tap_y
            set dev_y [expr {$tap_y + 1.2}]
        } else {
            # substrate tie below the device, joined to the VSS rail on Metal1
            set tap_y $top
            lassign [list [mx $side $u0] [mx $side [expr {$u0 + $width}]]] a b
            ptap [expr {min($a, $b)}] [expr {$tap_y - 0.15}] [expr {max($a, $b)}] [expr {$tap_y + 0.15}]
            mrect $side metal1 [expr {[rail_x_u $side VSS] - 0.2}] [expr {$tap_y - 0.15}] $u0 [expr {$tap_y + 0.15}]
            lift [mx $side [rail_x_u $side VSS]] $tap_y
            set dev_y [expr {$tap_y + 1.5}]
        }
        # the device, its drain towards the node, and a channel of three tracks above it
        set x [expr {$side > 0 ? $u0 : 2 * $xc - $u0 - $width}]
        set tracks [channel [expr {$dev_y + $height + 0.3}] [list $node VREF $gate_net]]
        gate_pads [small_device $name $type $x $dev_y $w $l [list $node $gate_net VREF] $tracks [expr {$side > 0}] -0.02]
        set far [expr {$u0 + $width + 1.0}]
        hwire [dict get $tracks $node] [mx $side [expr {$u0 - 1.0}]] [mx $side $node_u]
        via via2 [mx $side $node_u] [dict get $tracks $node]
        foreach net [list VREF $gate_net] {
            hwire [dict get $tracks $net] [mx $side [rail_x_u $side $net]] [mx $side $far]
            via via2 [mx $side [rail_x_u $side $net]] [dict get $tracks $net]
        }
        set top [expr {$dev_y + $height + 0.3 + [channel_height [list $node VREF $gate_net]] + 0.6}]
    }
    return $top
}

# rail positions counted from the switch's own edge
proc rail_x_u {side net} {
    global left
    return $left($net)
}

set switch_y 102.0
set switch_top [restore_switch 1 NM $nm_x XS1N XS1P $switch_y]
restore_switch -1 NP $nm_x XS2N XS2P $switch_y
foreach net {VSS VREF RS RSB} {
    vwire $left($net) $left_low($net) $switch_top
}

# tail, twelve 8 um by 8 um devices each side of TMID
puts "preamp layout: tail"
set tail_x [expr {$xc - 50.74}]
set low [channel $y {TAIL VTAIL}]
set tap_low [expr {$y + [channel_height {TAIL VTAIL}] + 0.4}]
set y [expr {$tap_low + 1.0}]
set xmta [device XMTA sg13_lv_pmos $tail_x $y 8 8 12]
set y [expr {$y + 8.74}]
set mid [channel [expr {$y + 0.1}] {TMID}]
set y [expr {$y + [channel_height {TMID}] + 0.2}]
set xmtb [device XMTB sg13_lv_pmos $tail_x $y 8 8 12]
set y [expr {$y + 8.74}]
set tap_high [expr {$y + 1.0}]
set high [channel [expr {$tap_high + 0.8}] {VTAIL}]
foreach tap [list $tap_low $tap_high] {
    ntap [expr {$tail_x + 0.5}] [expr {$tap - 0.15}] [expr {$tail_x + 101.0}] [expr {$tap + 0.15}]
    rect metal1 [expr {$tail_x - 1.0}] [expr {$tap - 0.15}] [expr {$tail_x + 0.6}] [expr {$tap + 0.15}]
    via via1 [expr {$tail_x - 0.8}] $tap
    to_trunk VDD $tap [expr {$tail_x - 0.8}]
}
rect nwell [expr {$tail_x - 1.2}] [expr {$tap_low - 0.8}] [expr {$tail_x + 102.7}] [expr {$tap_high + 0.8}]
foreach {dev drain source gate gate_tracks supply_tracks drain_tracks} [list \
    $xmta TAIL TMID -1 $low $mid $low \
    $xmtb TMID VDD 1 $high $high $mid] {
    set cy [dict get $dev cy]
    set gate_y [expr {$cy + $gate * [dict get $dev gate]}]
    for {set k 0} {$k <= 12} {incr k} {
        set x [sdx $dev $k]
        lift $x $cy
        if {$k % 2 == 0} {
            stub $x $cy [dict get $drain_tracks $drain]
        } elseif {$source eq "VDD"} {
            # sources of the upper half meet the well tie on Metal1
            via via2 $x $cy
            vwire $x $cy $tap_high
            lift $x $tap_high
        } else {
            stub $x $cy [dict get $supply_tracks $source]
        }
    }
    foreach k {0 6 11} {
        stub [expr {[sdx $dev $k] + 4.19}] $gate_y [dict get $gate_tracks VTAIL]
    }
}
to_trunk TAIL [dict get $low TAIL] [expr {$tail_x + 101.0}]
to_trunk VTAIL [dict get $low VTAIL] [expr {$tail_x + 101.0}]
to_trunk VTAIL [dict get $high VTAIL] [expr {$tail_x + 101.0}]
hwire [dict get $mid TMID] [expr {$tail_x}] [expr {$tail_x + 101.0}]
set y [expr {[dict get $high VTAIL] + 1.5}]

# PMOS cascode, gate-line switches and level-shift replicas
# Four NWells, on VDD for the thin devices, VDD for XS5, VREF for XLA and FB for XLB.
puts "preamp layout: PMOS row"
set y [expr {$y + 2.5}]
set tap_y [expr {$y - 1.2}]
set nets {OUT VCASP PX PSW MODE_INV PD MODE_BUF VDD SHIFT VG VREF GFB FB}
set tracks [channel [expr {$y + 11.3}] $nets]
set row_cy [expr {$y + 5.37}]
set extent [dict create]
place_row extent $row_cy $tracks {
    XM13 sg13_lv_pmos 56.0 10 2 {OUT VCASP PX}
    XS3 sg13_lv_pmos 63.0 0.15 1 {PSW MODE_INV PD}
    XS5 sg13_hv_pmos 75.0 0.3 1 {PSW MODE_BUF VDD}
}
foreach {name x drain source well x0 x1} {
    XLA 86.0 SHIFT VREF VREF 85.0 111.0
    XLB 115.0 GFB FB FB 114.0 140.0
} {
    set dev [device $name sg13_hv_pmos $x [expr {$row_cy - 5.18}] 9.12 4 5]
    set cy [dict get $dev cy]
    for {set k 0} {$k <= 5} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        lift [sdx $dev $k] $cy
        stub [sdx $dev $k] $cy [dict get $tracks $net]
        reach extent $net [expr {$x1 + 1.0}]
    }
    set gate_net [expr {$name eq "XLA" ? "VG" : "GFB"}]
    foreach k {0 2 4} {
        stub [expr {[sdx $dev $k] + 2.19}] [expr {$cy + [dict get $dev gate]}] [dict get $tracks $gate_net]
    }
    reach extent $gate_net [expr {$x1 + 1.0}]
}
# wells and their ties
foreach {x0 x1 net kind} {54.5 68.5 VDD nsc 73.5 80.0 VDD hvnsc 84.5 111.5 VREF hvnsc 113.5 140.5 FB hvnsc} {
    rect nwell $x0 [expr {$tap_y - 1.0}] $x1 [expr {$y + 10.9}]
    ntap [expr {$x0 + 1.0}] [expr {$tap_y - 0.15}] [expr {$x1 - 1.6}] [expr {$tap_y + 0.15}] $kind
    set tie_x [expr {$x1 - 1.2}]
    rect metal1 [expr {$x1 - 1.7}] [expr {$tap_y - 0.15}] $tie_x [expr {$tap_y + 0.15}]
    lift $tie_x $tap_y
    stub $tie_x $tap_y [dict get $tracks $net]
    reach extent $net [expr {$x1 + 1.0}]
}
draw_tracks $tracks $extent
set y [expr {$y + 11.3 + [channel_height $nets] + 0.5}]

# PMOS mirror units, nine fingers in series each
set prows {
    {XM10DUMMY VDD VDD} {XM10A PD PD} {XM12A PX PSW} {XM12B PX PSW} {XM10B PD PD} {XM10C PD PD}
    {XM11 PX PD} {XM12C PX PSW} {XM10D PD PD} {XM10E PD PD} {XM12D PX PSW} {XM12DUMMY VDD VDD}
}
puts "preamp layout: PMOS mirror, [llength $prows] units"
set block_bottom $y
mirror_block $prows sg13_lv_pmos 1 9 0.23 VDD ntap 146.0
rect nwell 50.0 [expr {$block_bottom + 0.3}] 148.5 [expr {$y + 1.9}]
set y [expr {$y + 2.5}]
set top_y $y

# capacitor array over the amplifier
# The array lies over the amplifier, shielded from its bottom plates by Metal4
# on VSS. Rows run left for C_in on INP and NM (A) and right for INN and NP (B), so
# that each row's plates join on TopMetal1 and Metal5 without crossing. Rows
# interleave in a common centroid, C_f sits in the middle row and a ring of
# dummy units with both plates on VSS closes the array. Inner dummies fill the
# far ends of the two outer rows and tie to the ring.
puts "preamp layout: capacitor array"
set pitch 13.3
set size 12.7
set active_x0 20.3
set ring_right [expr {2 * $xc - $size}]
set rows_pattern {BAABABBCABABABA}
set array_y0 0.0

proc unit_x {col} {
    global active_x0 pitch
    return [expr {$active_x0 + $col * $pitch}]
}

proc unit_y {grid_row} {
    global array_y0 pitch
    return [expr {$array_y0 + $grid_row * $pitch}]
}

proc unit {name x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::cap_cmim $name w 11.5 l 11.5
}

# join two units side by side or one above the other on both plates
proc bridge {x0 y0 x1 y1 {tie 0} {top 1}} {
    if {$y0 == $y1} {
        set yc [expr {$y0 + 6.35}]
        rect metal5 [expr {$x0 + 11.7}] [expr {$yc - 2.0}] [expr {$x1 + 1.0}] [expr {$yc + 2.0}]
        if {$top} {rect metal6 [expr {$x0 + 11.5}] [expr {$yc - 2.0}] [expr {$x1 + 1.2}] [expr {$yc + 2.0}]}
        set gx [expr {($x0 + 12.7 + $x1) / 2.0}]
        set gy $yc
        set step {0 1.2}
    } else {
        set xm [expr {$x0 + 6.35}]
        rect metal5 [expr {$xm - 2.0}] [expr {$y0 + 11.7}] [expr {$xm + 2.0}] [expr {$y1 + 1.0}]
        rect metal6 [expr {$xm - 2.0}] [expr {$y0 + 11.5}] [expr {$xm + 2.0}] [expr {$y1 + 1.2}]
        set gx $xm
        set gy [expr {($y0 + 12.7 + $y1) / 2.0}]
        set step {1.2 0}
    }
    # dummies: both plates and the shield on one node
    if {$tie} {
        lassign $step sx sy
        via via5 [expr {$gx - $sx}] [expr {$gy - $sy}]
        set vx [expr {$gx + $sx}]
        set vy [expr {$gy + $sy}]
        rect metal4 [expr {$vx - 0.3}] [expr {$vy - 0.3}] [expr {$vx + 0.3}] [expr {$vy + 0.3}]
        via via4 $vx $vy
    }
}

set names {}
set ring_cols [list 0.0]
for {set col 0} {$col < 14} {incr col} {lappend ring_cols [unit_x $col]}
lappend ring_cols $ring_right

# ring
set counter 0
foreach grid_row {0 16} {
    set previous {}
    foreach x $ring_cols {
        unit XCdummy[incr counter] $x [unit_y $grid_row]
        if {$previous ne ""} {bridge $previous [unit_y $grid_row] $x [unit_y $grid_row] 1}
        set previous $x
    }
}
foreach x [list 0.0 $ring_right] {
    for {set grid_row 1} {$grid_row < 16} {incr grid_row} {
        unit XCdummy[incr counter] $x [unit_y $grid_row]
        bridge $x [unit_y [expr {$grid_row - 1}]] $x [unit_y $grid_row] 1
    }
    bridge $x [unit_y 15] $x [unit_y 16] 1
}

# active rows
set units_of(A) 0
set units_of(B) 0
set inp_bus [list 15.0 18.0]
set inn_bus [list [expr {2 * $xc - 18.0}] [expr {2 * $xc - 15.0}]]
for {set row 0} {$row < 15} {incr row} {
    set kind [string index $rows_pattern $row]
    set y [unit_y [expr {$row + 1}]]
    set yc [expr {$y + 6.35}]
    set cells {}
    for {set col 0} {$col < 14} {incr col} {
        if {$kind eq "C"} {
            set role [expr {$col < 6 ? "A" : ($col == 6 ? "Cfn" : ($col == 7 ? "Cfp" : "B"))}]
        } elseif {$kind eq "A" && $row == 14 && $col >= 10} {
            set role D
        } elseif {$kind eq "B" && $row == 0 && $col < 4} {
            set role D
        } else {
            set role $kind
        }
        lappend cells $role
        switch $role {
            A {set name XCinn[format %03d [incr units_of(A)]]}
            B {set name XCinp[format %03d [incr units_of(B)]]}
            D {set name XCdummy[incr counter]}
            default {set name X$role}
        }
        unit $name [unit_x $col] $y
        if {$role eq "D"} {
            set neighbour [expr {$row == 0 ? 0 : 16}]
            if {$row == 0} {
                bridge [unit_x $col] [unit_y 0] [unit_x $col] $y 1
            } else {
                bridge [unit_x $col] $y [unit_x $col] [unit_y 16] 1
            }
        }
    }
    # plates of A units join leftwards, B units rightwards
    for {set col 0} {$col < 13} {incr col} {
        set here [lindex $cells $col]
        set next [lindex $cells [expr {$col + 1}]]
        if {($here eq "A" && $next eq "A") || ($here eq "B" && $next eq "B")} {
            bridge [unit_x $col] $y [unit_x [expr {$col + 1}]] $y
        }
        # C_f shares only its bottom plate with its row
        if {($here eq "A" && $next eq "Cfn") || ($here eq "Cfp" && $next eq "B")} {
            bridge [unit_x $col] $y [unit_x [expr {$col + 1}]] $y 0 0
        }
    }
    if {[lindex $cells 0] eq "A"} {
        rect metal5 15.5 [expr {$yc - 2.0}] [expr {[unit_x 0] + 1.0}] [expr {$yc + 2.0}]
        rect metal6 15.0 [expr {$yc - 2.0}] [expr {[unit_x 0] + 1.2}] [expr {$yc + 2.0}]
    }
    if {[lindex $cells 13] eq "B"} {
        set x13 [unit_x 13]
        rect metal5 [expr {$x13 + 11.7}] [expr {$yc - 2.0}] [expr {2 * $xc - 15.5}] [expr {$yc + 2.0}]
        rect metal6 [expr {$x13 + 11.5}] [expr {$yc - 2.0}] [expr {2 * $xc - 15.0}] [expr {$yc + 2.0}]
    }
}

# input buses in the side channels
set bus_y0 [expr {[unit_y 1] + 2.0}]
set bus_y1 [expr {[unit_y 16] - 2.6}]
rect metal5 15.5 $bus_y0 17.5 $bus_y1
rect metal6 15.0 $bus_y0 18.0 $bus_y1
rect metal5 [expr {2 * $xc - 17.5}] $bus_y0 [expr {2 * $xc - 15.5}] $bus_y1
rect metal6 [expr {2 * $xc - 18.0}] $bus_y0 [expr {2 * $xc - 15.0}] $bus_y1

# input nodes down to the amplifier
# NM and NP leave their buses at the same height, through equal holes in the
# shield. Beside both descents, 10 um of width over the height of the input
# pair stay free for a settling switch.
set array_top [unit_y 17]
set drop_y [expr {($nm_low + $nm_high) / 2.0}]
# Metal4 wider than 30 um needs slits, so the shield is one strip a row of
# units, with the slits under the gaps between rows.
for {set grid_row 0} {$grid_row < 17} {incr grid_row} {
    rect metal4 0.0 [unit_y $grid_row] [expr {2 * $xc}] [expr {[unit_y $grid_row] + $size}]
}
rect metal4 0.0 0.0 $size [expr {$array_top - 0.6}]
rect metal4 $ring_right 0.0 [expr {2 * $xc}] [expr {$array_top - 0.6}]
via via3 $trunk(VSS) 50.0
foreach x [list $nm_x $np_x] {
    box values [format %.3fum [expr {$x - 2.0}]] [format %.3fum [expr {$drop_y - 2.0}]] \
        [format %.3fum [expr {$x + 2.0}]] [format %.3fum [expr {$drop_y + 2.0}]]
    erase metal4
    rect metal4 [expr {$x - 0.3}] [expr {$drop_y - 0.3}] [expr {$x + 0.3}] [expr {$drop_y + 0.3}]
    via via3 $x $drop_y
    via via4 $x $drop_y
}

# feedback units' top plates
set fb_x [expr {[unit_x 6] + 6.35}]
set gnd_x [expr {[unit_x 7] + 6.35}]
set mid_y [expr {[unit_y 8] + 6.35}]
set fb_y [expr {max($top_y, $array_top) + 3.0}]
via via6 $fb_x $mid_y
rect metal7 [expr {$fb_x - 1.0}] $mid_y [expr {$fb_x + 1.0}] $fb_y
via via6 $fb_x $fb_y
via via5 $fb_x $fb_y
via via4 $fb_x $fb_y
rect metal4 [expr {$fb_x - 0.3}] [expr {$fb_y - 0.3}] [expr {$fb_x + 0.3}] [expr {$fb_y + 0.3}]
via via3 $fb_x $fb_y
rect metal3 [expr {$fb_x - 0.3}] [expr {$fb_y - 0.3}] [expr {$fb_x + 0.3}] [expr {$fb_y + 0.3}]

# feedback plate switch
# A row above the amplifier: PF, the inverting C_f's output plate, comes down
# at fb_x and meets FB through one gate and VREF through the other. The row
# starts just above the PMOS mirror, so the core stays under 0.06 mm2.
puts "preamp layout: plate switch"
set y [expr {$top_y + 0.8}]
set plate_nets {PF FB VREF RP RPB VSS VDD}
set tracks [channel [expr {$y + 3.0}] $plate_nets]
set row_cy [expr {$y + 1.6}]
set extent [dict create]
set placed [place_row extent $row_cy $tracks {
    XPFN sg13_lv_nmos 56.0 0.3 0.6 {PF RPB FB}
    XPRN sg13_lv_nmos 60.0 0.3 0.6 {PF RP VREF}
    XPFP sg13_lv_pmos 70.0 0.3 0.6 {PF RP FB}
    XPRP sg13_lv_pmos 74.0 0.3 0.6 {PF RPB VREF}
} -0.02]
foreach dev $placed {gate_pads $dev}
ptap 55.0 [expr {$y + 0.2}] 63.0 [expr {$y + 0.5}]
rect metal1 53.0 [expr {$y + 0.2}] 55.2 [expr {$y + 0.5}]
lift 53.2 [expr {$y + 0.35}]
stub 53.2 [expr {$y + 0.35}] [dict get $tracks VSS]
reach extent VSS 53.2
rect nwell 67.5 [expr {$y - 0.6}] 79.0 [expr {$row_cy + 1.3}]
ntap 69.0 [expr {$y + 0.2}] 77.0 [expr {$y + 0.5}]
rect metal1 76.8 [expr {$y + 0.2}] 78.5 [expr {$y + 0.5}]
lift 78.3 [expr {$y + 0.35}]
stub 78.3 [expr {$y + 0.35}] [dict get $tracks VDD]
reach extent VDD 78.3
vwire $fb_x $fb_y [dict get $tracks PF]
via via2 $fb_x [dict get $tracks PF]
reach extent PF $fb_x
# PF has no trunk, so its track starts left of the first device's drain
reach extent PF 54.5
draw_tracks $tracks $extent
set plate_top [expr {[dict get $tracks VDD] + 0.5}]
via via6 $gnd_x $mid_y
via via6 $gnd_x [expr {[unit_y 0] + 6.35}]
rect metal7 [expr {$gnd_x - 1.0}] [expr {[unit_y 0] + 6.35}] [expr {$gnd_x + 1.0}] $mid_y

# electrode inputs leave over the ring on TopMetal2
set exit_y [expr {$array_top + 3.0}]
foreach x [list $nm_x $np_x] name {INP INN} {
    via via6 $x [expr {$bus_y1 - 1.5}]
    rect metal7 [expr {$x - 1.0}] [expr {$bus_y1 - 1.5}] [expr {$x + 1.0}] $exit_y
    label_at $name metal7 $x [expr {$exit_y - 0.5}]
}

# trunks and ports
foreach net $spine_nets {
    set end [expr {$net in $plate_nets ? [dict get $tracks $net] : $top_y}]
    vwire $trunk($net) 0.6 $end
}
foreach net [array names right] {
    vwire $right($net) 0.6 $top_y
}
set port_y [expr {$top_y - 1.0}]
foreach net {VDD VSS OUT FB VREF VG MODE_BUF MODE_INV VTAIL VCASN VCASP RS RSB RP RPB} {
    label_at $net metal3 $trunk($net) $port_y
}

# write the cell
select top cell
puts "preamp layout: [box width] by [box height] um"
writeall force
gds write lecbio_preamp_core.gds.tmp
file rename -force lecbio_preamp_core.gds.tmp lecbio_preamp_core.gds
puts "preamp layout: wrote $out/lecbio_preamp_core.gds"

} message]
if {$failed} {
    puts stderr "preamp layout: $message"
    exit 1
}
quit -noprompt
