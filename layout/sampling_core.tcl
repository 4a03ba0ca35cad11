# ------------------------------------------------------------------------------
# sampling_core.tcl : Magic layout of the sampling core
# ------------------------------------------------------------------------------

# Run from the project root by make layout, with the kit's magicrc. Every device
# comes from the kit's generators; wires are painted on fixed tracks: M2 bars
# inside each device, M3 verticals, M4 horizontals, M5 and TopMetal1 at the MIMs.

set out [lindex $argv end]
file mkdir $out
cd $out
snap internal

# ==============================================================================
# Drawing primitives (um)
# ==============================================================================

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# one via a level from metal $from up to metal $to, centred on (x, y); the
# metal pads are as tall as given, so a lone pad meets the minimum area
proc stack {x y from to {tall 0.3} {low 0}} {
    if {$low == 0} {set low $tall}
    for {set level $from} {$level <= $to} {incr level} {
        set height [expr {$level == 1 ? $low : $tall}]
        rect metal$level [expr {$x - 0.145}] [expr {$y - $height / 2.0}] [expr {$x + 0.145}] [expr {$y + $height / 2.0}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ==============================================================================
# Generated devices
# ==============================================================================

# Place a kit device with its lower-left corner at (x, y) and return its
# bounding box and labelled points in the parent's coordinates.
proc device {inst gencell x y parameters} {
    set parent [cellname list self]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$gencell $inst {*}$parameters
    set flat [expr {[string match *mos $gencell]}]
    select cell $inst
    lassign [box values] ix1 iy1 ix2 iy2
    set child [instance list celldef $inst]
    load $child
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    set points [dict create]
    set index [port first]
    while {$index != -1} {
        set name [port $index name]
        findlabel $name
        lassign [box values] lx ly
        dict set points $name [list $lx $ly]
        set index [port $index next]
    }
    load $parent
    select clear
    select cell $inst
    move to ${x}um ${y}um
    if {$flat} {flatten -nolabels -doinplace $inst}
    select clear
    set moved [dict create]
    dict for {name point} $points {
        lassign $point lx ly
        dict set moved $name [list [expr {$lx - $cx1 + $x}] [expr {$ly - $cy1 + $y}]]
    }
    return [list [list $x $y [expr {$x + $ix2 - $ix1}] [expr {$y + $iy2 - $iy1}]] $moved]
}

# ==============================================================================
# Leaf cells
# ==============================================================================

# A leaf is one row of guarded MOS devices and its MIMs, with one M4 track a
# net below the row. Each device terminal runs down on M3 to its net's track.
# The tracks of the ports run the whole width of the cell, so a leaf placed
# anywhere is reached from either side. A "-" in the net list leaves its track
# empty. Each track's span and height are kept in leafTracks.
set pitch  0.8
set trackY -1.6

proc track_y {index} {
    global pitch trackY
    return [expr {$trackY - $pitch * $index}]
}

set leafTracks [dict create]
proc leaf {cell ports nets devices caps} {
    global leafTracks
    cellname create $cell
    load $cell
    set risers {}
    set taps {}
    set x 0.0

    # devices
    foreach spec $devices {
        lassign $spec inst gencell w l nf drain gate source bulk
        set wf [expr {$w / $nf}]
        if {$wf < 0.6} {
            set vias {viadrn 100 viasrc 100 viagate 0 botc 0 set_y_to_guard 0.9}
        } elseif {$nf == 1} {
            set vias {viadrn 100 viasrc 100}
        } else {
            set vias {viadrn -40 viasrc +40 conn_gates 1}
        }
        lassign [device $inst $gencell $x 0 [list w $wf l $l nf $nf m 1 guard 1 {*}$vias]] bbox points
        lassign $bbox bx1 by1 bx2 by2
        if {$nf == 1} {
            set first D
            set second S
            set gatelabel G
        } else {
            set first D0
            set second S1
            set gatelabel G0
        }
        lassign [dict get $points $first] x0 yc
        set x1 [lindex [dict get $points $second] 0]
        set step [expr {$x1 - $x0}]
        if {![dict exists $points $gatelabel]} {set gatelabel G}
        set gy [lindex [dict get $points $gatelabel] 1]
        set gb [expr {2.0 * $yc - $gy}]
        set xlast [expr {$x0 + $nf * $step}]
        set xg [expr {$xlast + $step}]

        # source and drain
        if {$nf == 1} {
            stack $x0 $yc 2 3 0.5
            stack $x1 $yc 2 3 0.5
            lappend risers [list $drain $x0 $yc] [list $source $x1 $yc]
        } else {
            set contact [expr {$wf - 0.15}]
            set yd [expr {$yc + 0.3 * $contact}]
            set ys [expr {$yc - 0.3 * $contact}]
            hwire metal2 $yd [expr {$x0 - 0.13}] [expr {$xlast + 0.13}] 0.26
            hwire metal2 $ys [expr {$x0 - 0.13}] [expr {$xlast + 0.13}] 0.26
            stack $x0 $yd 2 3
            stack $x1 $ys 2 3
            lappend risers [list $drain $x0 $yd] [list $source $x1 $ys]
        }

        # gate, on M2 out past the last column at the top. A finger under
        # 0.6 um has no gate vias from the generator, so its gate is lifted
        # to M2 above its contact. A single gate's bottom pad is grown to
        # the M2 minimum area.
        set xfirst [expr {$x0 + $step / 2.0}]
        if {$wf < 0.6} {
            set gy [expr {$gy + 0.45}]
            vwire metal1 $xfirst [expr {$gy - 0.5}] [expr {$gy + 0.1}] 0.2
            stack $xfirst $gy 1 2 0.3
            hwire metal2 $gy $xfirst [expr {$xg + 0.145}] 0.3
        } else {
            hwire metal2 $gy [expr {$xfirst - 0.1}] [expr {$xg + 0.145}] 0.26
            if {$nf == 1} {
                rect metal2 [expr {$xfirst - 0.2}] $gb [expr {$xfirst + 0.2}] [expr {$gb - 0.45}]
            }
        }
        stack $xg $gy 2 3
        lappend risers [list $gate $xg $gy]

        # guard ring, from a stub left of its lower-left corner
        set xring [expr {$bx1 + 0.46}]
        set yb [expr {$by1 + 0.46}]
        rect metal1 [expr {$xring - 0.65}] [expr {$yb - 0.08}] [expr {$xring - 0.08}] [expr {$yb + 0.08}]
        set xb [expr {$xring - 0.45}]
        stack $xb $yb 1 3 0.6
        lappend risers [list $bulk $xb $yb]

        set x [expr {$bx2 + 1.5}]
    }

    # MIMs right of the devices, plates clear of the tracks
    foreach spec $caps {
        lassign $spec inst side top bottom
        lassign [device $inst cap_cmim [expr {$x + 0.5}] 2.5 [list w $side l $side]] bbox points
        lassign $bbox bx1 by1 bx2 by2
        set xc [expr {($bx1 + $bx2) / 2.0}]
        mim_taps $xc $by1 [track_y [lsearch $nets $top]] [track_y [lsearch $nets $bottom]]
        lappend taps [list $top [expr {$xc - 3.0}]] [list $bottom [expr {$xc + 3.0}]]
        set x [expr {$bx2 + 1.5}]
    }
    set width [expr {$x + 1.0}]

    # risers and tracks
    set spans [dict create]
    foreach riser $risers {
        lassign $riser net xr yr
        set index [lsearch $nets $net]
        if {$index < 0} {error "$cell: no track for $net"}
        set yt [track_y $index]
        vwire metal3 $xr [expr {$yt - 0.18}] [expr {$yr + 0.18}]
        stack $xr $yt 3 4
        dict lappend spans $net $xr
    }
    foreach tap $taps {
        dict lappend spans {*}$tap
    }
    foreach net $nets {
        set yt [track_y [lsearch $nets $net]]
        if {[lsearch $ports $net] >= 0} {
            hwire metal4 $yt 0 $width
            pin $net metal4 0.2 $yt
            dict set leafTracks "$cell $net" [list 0 $width $yt]
        } elseif {[dict exists $spans $net]} {
            set xs [lsort -real [dict get $spans $net]]
            set span [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
            hwire metal4 $yt {*}$span
            dict set leafTracks "$cell $net" [list {*}$span $yt]
        }
    }
    save $cell
}

# MIM plates down to their tracks: the bottom plate (M5) on a tab, the top
# plate (TopMetal1) through a TopVia1 onto a separate M5 strap. A dummy has
# both plates joined and taken to a VSS track.
set dummyTracks [dict create]
proc mim_taps {xc yplate ytop ybottom {short 0}} {
    global dummyTracks
    set xt [expr {$xc - 3.0}]
    set xb [expr {$xc + 3.0}]
    rect metal6 [expr {$xt - 0.9}] [expr {$yplate + 2.0}] [expr {$xt + 0.9}] [expr {$yplate - 2.2}]
    rect via5 [expr {$xt - 0.31}] [expr {$yplate - 1.0}] [expr {$xt + 0.31}] [expr {$yplate - 1.62}]
    if {$short} {
        rect metal5 [expr {$xt - 0.6}] [expr {$yplate + 0.3}] [expr {$xt + 0.6}] [expr {$yplate - 1.9}]
        vwire metal5 $xt [expr {$yplate - 1.9}] [expr {$ytop - 0.18}] 0.6
        stack $xt $ytop 4 5
        dict set dummyTracks $ytop 1
        return
    }
    rect metal5 [expr {$xt - 0.6}] [expr {$yplate - 0.6}] [expr {$xt + 0.6}] [expr {$yplate - 1.9}]
    vwire metal5 $xt [expr {$yplate - 1.9}] [expr {$ytop - 0.18}] 0.6
    stack $xt $ytop 4 5
    vwire metal5 $xb [expr {$yplate + 0.3}] [expr {$ybottom - 0.18}] 0.6
    stack $xb $ybottom 4 5
}

# ==============================================================================
# Bootstrapped switch and sample gate
# ==============================================================================

# devices as in the schematics: instance, generator, w, l, fingers, d g s b
leaf bootstrap {VIN VOUT EN VDD VSS} {VIN VOUT EN VDD VSS G BT T XN GM ENB} {
    {msw   sg13_lv_nmos 48  0.13 12 VIN G   VOUT VSS}
    {min   sg13_lv_nmos 8   0.13 1  VIN G   BT   VSS}
    {mpre  sg13_lv_nmos 1.5 0.13 1  VIN EN  BT   VSS}
    {mxen  sg13_lv_nmos 4   0.13 1  XN  EN  BT   VSS}
    {mxg   sg13_lv_nmos 1   0.13 1  XN  G   BT   VSS}
    {mbot  sg13_lv_nmos 4   0.13 1  BT  ENB VSS  VSS}
    {mgc   sg13_lv_nmos 4   0.13 1  G   VDD GM   VSS}
    {mgd   sg13_lv_nmos 3   0.13 1  GM  ENB VSS  VSS}
    {menn  sg13_lv_nmos 2   0.13 1  ENB EN  VSS  VSS}
    {menp  sg13_lv_pmos 3   0.13 1  ENB EN  VDD  VDD}
    {mxo   sg13_lv_pmos 1   0.13 1  XN  EN  VDD  VDD}
    {mchg  sg13_lv_pmos 2   0.13 1  T   G   VDD  T}
    {mtop  sg13_lv_pmos 5   0.13 1  G   XN  T    T}
    {mxp   sg13_lv_pmos 0.5 0.13 1  XN  G   T    T}
} {
    {cb 22 T BT}
}

leaf sample_gate {CLK SEL PB VDD VSS} {CLK SEL PB VDD VSS NX NM N1} {
    {mnc sg13_lv_nmos 6  0.15 1 NX CLK VSS VSS}
    {mns sg13_lv_nmos 1  0.13 1 NX SEL VSS VSS}
    {mn1 sg13_lv_nmos 2  0.13 1 N1 NX  VSS VSS}
    {mn2 sg13_lv_nmos 10 0.15 2 PB N1  VSS VSS}
    {mp2 sg13_lv_pmos 8  0.13 2 PB N1  VDD VDD}
    {mp1 sg13_lv_pmos 12 0.15 2 N1 NX  VDD VDD}
    {mpc sg13_lv_pmos 4  0.13 1 NX CLK NM  VDD}
    {mps sg13_lv_pmos 4  0.13 1 NM SEL VDD VDD}
} {}

# The top plates XP and XN each have an empty track on either side, as in the
# Cs array, because their tracks run the whole width beside the others. VCMI
# runs between them at equal distance, because the other channel's track start
# kicks VCMI while this one holds, and an unequal coupling holds the kick as a
# differential error.
leaf bottom_plate {XP XN PB VCMI VDD VSS} {VSS - XP - VCMI - XN - PB VDD G BT T XT GM PBN} {
    {mswp  sg13_lv_nmos 36  0.13 9  XP   G   VCMI VSS}
    {mswn  sg13_lv_nmos 36  0.13 9  XN   G   VCMI VSS}
    {mpre  sg13_lv_nmos 4   0.13 1  VCMI PB  BT   VSS}
    {mchg  sg13_lv_pmos 2   0.13 1  T    G   VDD  T}
    {mtop  sg13_lv_pmos 5   0.13 1  G    XT  T    T}
    {mxp   sg13_lv_pmos 0.5 0.13 1  XT   G   T    T}
    {mxen  sg13_lv_nmos 4   0.13 1  XT   PB  BT   VSS}
    {mxg   sg13_lv_nmos 1   0.13 1  XT   G   BT   VSS}
    {mxo   sg13_lv_pmos 1   0.13 1  XT   PB  VDD  VDD}
    {mgc   sg13_lv_nmos 10  0.13 2  G    VDD GM   VSS}
    {mgd   sg13_lv_nmos 10  0.13 2  GM   PBN VSS  VSS}
    {mbot  sg13_lv_nmos 10  0.13 2  BT   PBN VSS  VSS}
    {menp  sg13_lv_pmos 8   0.13 2  PBN  PB  VDD  VDD}
    {menn  sg13_lv_nmos 4   0.13 1  PBN  PB  VSS  VSS}
} {
    {cb 21 T BT}
}

# ==============================================================================
# Sampling core
# ==============================================================================

cellname create sampling_core
load sampling_core

# an instance with the lower-left corner of its bounding box at (x, y)
proc place {cell inst x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $inst
    select cell $inst
    move to ${x}um ${y}um
    select clear
}

# bounding box of each leaf
set leafbox [dict create]
foreach cell {bootstrap sample_gate bottom_plate} {
    load $cell
    select top cell
    dict set leafbox $cell [box values]
}
load sampling_core

# Buses run vertically on M3 beside the centre column, channel A's on the left
# and channel B's on the right in mirror order. The leaves of the outer
# columns reach them on M4, the centre column on M2, so the two never cross.
# Each top plate (OTA input) runs beside its own bottom plate and has an empty
# track on its other side, to keep the two inputs and the other nets off it.
# The VSS bus shields the inner top plate from VCMI.
set busesA {SELA PBA - XAP BAP - BAN XAN - VSS VCMI OUTAP OUTAN PRA PHA PTA INP INN VDD}
set busesB {SELB PBB - XBP BBP - BBN XBN - VSS VCMI OUTBP OUTBN PRB PHB PTB INP INN VDD}
set nbus [llength $busesA]

lassign [dict get $leafbox bootstrap] lx1 ly1 lx2 ly2
set bootWidth  [expr {$lx2 - $lx1}]
set bootHeight [expr {$ly2 - $ly1}]
set bootPitch  [expr {$bootHeight + 1.7}]

set unit     14.08
set plate    15.28
set colGap   4.0
set colPitch [expr {$plate + $colGap}]
set channel  [expr {2.6 + 16 * $pitch + 0.6}]
set centreWidth [expr {5 * $colPitch + $plate + 3.0}]

set xBusA0   [expr {$bootWidth + 2.0}]
set xCentre  [expr {$xBusA0 + $nbus * $pitch + 1.5}]
set xBusB0   [expr {$xCentre + $centreWidth + 1.5}]
set xBootB   [expr {$xBusB0 + $nbus * $pitch + 2.0}]

proc bus_x {side net} {
    global busesA busesB xBusA0 xBusB0 pitch nbus
    if {$side eq "A"} {
        set index [lsearch $busesA $net]
        return [expr {$xBusA0 + ($nbus - 1 - $index) * $pitch}]
    }
    set index [lsearch $busesB $net]
    return [expr {$xBusB0 + $index * $pitch}]
}

set busReach [dict create]
proc reach {side net y} {
    global busReach
    dict lappend busReach "$side $net" $y
}

# from a track end (x, y) on M4 straight to the bus
proc to_bus_m4 {side net x y} {
    set xb [bus_x $side $net]
    hwire metal4 $y $x $xb
    stack $xb $y 3 4
    reach $side $net $y
}

# from a track end (x, y) down to M2, then to the bus
proc to_bus_m2 {side net x y} {
    set xb [bus_x $side $net]
    stack $x $y 2 4 0.5
    hwire metal2 $y $x $xb 0.3
    stack $xb $y 2 3 0.5
    reach $side $net $y
}

# ------------------------------------------------------------------------------
# Bootstrapped switches, channel A left and channel B right
# ------------------------------------------------------------------------------

set switches {
    inp {INP   BAP   PTA INP   BBP   PTB}
    inn {INN   BAN   PTA INN   BBN   PTB}
    flp {OUTAP BAP   PHA OUTBP BBP   PHB}
    fln {OUTAN BAN   PHA OUTBN BBN   PHB}
    rst {OUTAP OUTAN PRA OUTBP OUTBN PRB}
}
set row 0
foreach {name nets} $switches {
    set y [expr {$row * $bootPitch}]
    set yorigin [expr {$y - $ly1}]
    place bootstrap ${name}_a 0 $y
    place bootstrap ${name}_b $xBootB $y
    foreach port {VIN VOUT EN VDD VSS} a [list {*}[lrange $nets 0 2] VDD VSS] b [list {*}[lrange $nets 3 5] VDD VSS] {
        set yt [expr {$yorigin + [track_y [lsearch {VIN VOUT EN VDD VSS} $port]]}]
        to_bus_m4 A $a $bootWidth $yt
        to_bus_m4 B $b [expr {$xBootB + 0.3}] $yt
    }
    incr row
}

# ------------------------------------------------------------------------------
# Cs array: 4 x 4 common centroid inside a ring of dummy units
# ------------------------------------------------------------------------------

# Each row and each column holds each of A+, A-, B+ and B- once, so every
# centroid is the array centre. A channel below each active row carries one
# M4 track per net in two groups, channel A's over channel B's, and three
# VSS tracks: under the plates, between the groups and over the row below.
# Channel A's nets leave on the left, B's on the right.
set pattern {
    {AP BN BP AN}
    {BP AN AP BN}
    {BN AP AN BP}
    {AN BP BN AP}
}
set plates   {AP XAP AN XAN BP XBP BN XBN}
set bottoms  {AP BAP AN BAN BP BBP BN BBN}

# A top-plate track meets the other channel where that channel's straps
# cross it and its plates lie over it, and in this pattern the units that
# X+ passes in a row are not the ones that X- passes. Each group therefore
# has two orders, used so that over the four rows X+ and X- lie as often on
# the inner track as on the outer one under every unit of the other channel.
set groupOrders {
    A {{- BAP XAP - XAN BAN -} {- BAN XAN - XAP BAP -}}
    B {{- BBP XBP - XBN BBN -} {- BBN XBN - XBP BBP -}}
}
set rowOrder {0 1 1 0}

proc channel_nets {r} {
    global groupOrders rowOrder
    set choice [lindex $rowOrder [expr {$r - 1}]]
    set nets {VSS}
    foreach side {A B} {
        lappend nets {*}[lindex [dict get $groupOrders $side] $choice] VSS
    }
    return $nets
}

set xArray [expr {$xCentre + 0.5}]
set xArrayEnd [expr {$xArray + 5 * $colPitch + $plate + 0.3}]
set yArray 3.0
set yPlate [list $yArray]
for {set r 1} {$r <= 5} {incr r} {
    set gap [expr {$r == 5 ? 5.0 : 1.0 + $channel}]
    lappend yPlate [expr {[lindex $yPlate end] + $plate + $gap}]
}

set vssTracks [dict create]
set unitIndex 0
for {set r 0} {$r < 6} {incr r} {
    set yp [lindex $yPlate $r]
    if {$r >= 1 && $r <= 4} {
        set arrayNets [channel_nets $r]
        foreach index [lsearch -all $arrayNets VSS] {
            dict set vssTracks [expr {$yp - 2.6 - $index * $pitch}] 1
        }
    }
    for {set c 0} {$c < 6} {incr c} {
        set xp [expr {$xArray + $c * $colPitch}]
        set xc [expr {$xp + $plate / 2.0}]
        set active [expr {$r >= 1 && $r <= 4 && $c >= 1 && $c <= 4}]
        set inst cs[incr unitIndex]
        lassign [device $inst cap_cmim $xp $yp [list w $unit l $unit]] bbox points
        if {!$active} {
            mim_taps $xc $yp [expr {$yp - 2.6}] 0 1
            continue
        }
        set kind [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
        set top [dict get $plates $kind]
        set bottom [dict get $bottoms $kind]
        set ytop [expr {$yp - 2.6 - [lsearch $arrayNets $top] * $pitch}]
        set ybottom [expr {$yp - 2.6 - [lsearch $arrayNets $bottom] * $pitch}]
        mim_taps $xc $yp $ytop $ybottom
        foreach net [list $top $bottom] yt [list $ytop $ybottom] xt [list [expr {$xc - 3.0}] [expr {$xc + 3.0}]] {
            if {[string index $net 1] eq "A"} {
                hwire metal4 $yt [expr {$xArray - 0.3}] [expr {$xt + 0.3}]
                to_bus_m2 A $net [expr {$xArray - 0.3}] $yt
            } else {
                hwire metal4 $yt [expr {$xt - 0.3}] $xArrayEnd
                to_bus_m2 B $net $xArrayEnd $yt
            }
        }
    }
}
set yArrayTop [expr {[lindex $yPlate 5] + $plate}]

# VSS tracks, to the VSS buses on both sides
set vssTracks [dict merge $vssTracks $dummyTracks]
foreach yt [lsort -real [dict keys $vssTracks]] {
    hwire metal4 $yt [expr {$xArray - 0.3}] $xArrayEnd
    to_bus_m2 A VSS [expr {$xArray - 0.3}] $yt
    to_bus_m2 B VSS $xArrayEnd $yt
}

# VSS walls between the columns, on M5 and TopMetal1. In this pattern a
# unit's side neighbours are units of the other channel's opposite input
# (A+ beside B-, A- beside B+), and the walls take that plate-to-plate
# coupling, about 0.6 fF a pair, to VSS. A bar over each of the lower rows
# does the same for the plates' upper edge and the next channel's group B.
set yWall0 [expr {$yArray - 2.9}]
set xWall1 [expr {$xArray + $colPitch - $colGap / 2.0}]
set xWall5 [expr {$xArray + 5 * $colPitch - $colGap / 2.0}]
foreach c {1 2 3 4 5} {
    set xw [expr {$xArray + $c * $colPitch - $colGap / 2.0}]
    vwire metal5 $xw $yWall0 $yArrayTop 0.8
    vwire metal6 $xw $yWall0 $yArrayTop 1.8
    for {set y [expr {$yWall0 + 1.0}]} {$y < $yArrayTop - 1.0} {set y [expr {$y + 6.0}]} {
        rect via5 [expr {$xw - 0.31}] $y [expr {$xw + 0.31}] [expr {$y + 0.62}]
    }
    foreach yt [dict keys $vssTracks] {
        stack $xw $yt 4 5
    }
}
foreach r {0 1 2 3} {
    set yb [expr {[lindex $yPlate $r] + $plate + 0.8}]
    rect metal5 $xWall1 $yb $xWall5 [expr {$yb + 0.6}]
    rect metal6 [expr {$xWall1 - 0.9}] [expr {$yb + 0.3}] [expr {$xWall5 + 0.9}] [expr {$yb + 1.94}]
}

# ------------------------------------------------------------------------------
# Bottom-plate switches, a sixth row over the bootstraps
# ------------------------------------------------------------------------------

# Channel A's leaf ends at the bootstrap column's right edge and channel B's
# starts at its left edge, so the two are translated copies that meet their
# buses as the bootstraps do. Each boosted gate G is labelled in the top cell
# (GA, GB) so that the skew bench can probe it in the extracted netlist.
lassign [dict get $leafbox bottom_plate] px1 py1 px2 py2
set plateWidth  [expr {$px2 - $px1}]
set plateHeight [expr {$py2 - $py1}]
set yPlateRow   [expr {5 * $bootPitch}]
set plateOrigin [expr {$yPlateRow - $py1}]
lassign [dict get $leafTracks "bottom_plate G"] gateStart gateEnd gateTrack
set yGateTrack  [expr {$plateOrigin + $gateTrack}]

foreach side {A B} x [list [expr {$bootWidth - $plateWidth}] $xBootB] {
    place bottom_plate bp_[string tolower $side] $x $yPlateRow
    foreach port {XP XN PB VCMI VDD VSS} {
        set yt [expr {$plateOrigin + [lindex [dict get $leafTracks "bottom_plate $port"] 2]}]
        set net [string map [list XP X${side}P XN X${side}N PB PB${side}] $port]
        if {$side eq "A"} {
            to_bus_m4 A $net $bootWidth $yt
        } else {
            to_bus_m4 B $net [expr {$x + 0.3}] $yt
        }
    }
    set xg [expr {$x - $px1 + $gateStart + 0.5}]
    hwire metal4 $yGateTrack [expr {$xg - 0.3}] [expr {$xg + 0.3}]
    pin G${side} metal4 $xg $yGateTrack
}
set yPlateTop [expr {$yPlateRow + $plateHeight + 1.7}]

# ------------------------------------------------------------------------------
# Sample gates over the Cs array
# ------------------------------------------------------------------------------

# Gate B is gate A moved right. Both gates sit as far from their own PB bus,
# so PBA and PBB are wired alike.
lassign [dict get $leafbox sample_gate] gx1 gy1 gx2 gy2
set gateWidth [expr {$gx2 - $gx1}]
set shift [expr {$centreWidth - $gateWidth - 0.8}]

set yGate [expr {$yArrayTop + 2.0}]
foreach side {A B} x [list $xCentre [expr {$xCentre + $shift}]] {
    place sample_gate gate_[string tolower $side] $x $yGate
    foreach port {SEL PB VDD VSS} {
        set yt [expr {$yGate - $gy1 + [track_y [lsearch {CLK SEL PB VDD VSS} $port]]}]
        set net [string map [list SEL SEL${side} PB PB${side}] $port]
        if {$side eq "A"} {
            to_bus_m2 A $net [expr {$x - 0.3}] $yt
            hwire metal4 $yt [expr {$x - 0.3}] [expr {$x + 0.5}]
        } else {
            set xr [expr {$x + $gateWidth + 0.3}]
            to_bus_m2 B $net $xr $yt
            hwire metal4 $yt [expr {$xr - 0.8}] $xr
        }
    }
}

# CLK: one entry at the top centre and a T on M4 between the two gates, each
# branch a mirror of the other down to the near end of its gate's CLK track
set yClkTrack [expr {$yGate - $gy1 + [track_y 0]}]
set yTee [expr {$yGate + ($gy2 - $gy1) + 1.5}]
set xTrackA [expr {$xCentre + $gateWidth}]
set xTrackB [expr {$xCentre + $shift - $gx1}]
set xDropA [expr {$xTrackA + 1.2}]
set xDropB [expr {$xTrackB - 1.2}]
set xEntry [expr {($xDropA + $xDropB) / 2.0}]
hwire metal4 $yClkTrack [expr {$xTrackA - 0.3}] [expr {$xDropA + 0.15}]
hwire metal4 $yClkTrack [expr {$xDropB - 0.15}] [expr {$xTrackB + 0.3}]
foreach xd [list $xDropA $xDropB] {
    stack $xd $yClkTrack 3 4
    vwire metal3 $xd $yClkTrack $yTee
    stack $xd $yTee 3 4
}
hwire metal4 $yTee [expr {$xDropA - 0.15}] [expr {$xDropB + 0.15}]
set yTop [expr {max($yTee + 3.0, $yPlateTop)}]
stack $xEntry $yTee 3 4
vwire metal3 $xEntry $yTee $yTop
pin CLK metal3 $xEntry [expr {$yTop - 0.2}]

# ------------------------------------------------------------------------------
# Buses, the nets shared by both channels, and the ports
# ------------------------------------------------------------------------------

set shared {INP INN VCMI VDD VSS}
set yJoin -1.0
foreach net $shared {
    foreach side {A B} {reach $side $net $yJoin}
    hwire metal2 $yJoin [bus_x A $net] [bus_x B $net] 0.3
    stack [bus_x A $net] $yJoin 2 3 0.5
    stack [bus_x B $net] $yJoin 2 3 0.5
    set yJoin [expr {$yJoin - $pitch}]
}

set yBusTop [expr {$yTop - 0.5}]
dict for {key ys} $busReach {
    lassign $key side net
    set ys [lsort -real $ys]
    set xb [bus_x $side $net]
    set ya [expr {[lindex $ys 0] - 0.25}]
    set yb [expr {[lindex $ys end] + 0.25}]

    # Two pads less than a pad and a space apart leave a notch in the bus
    # between them, so that gap is filled to the pad width.
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$y1 - $y0 < 1.0} {vwire metal3 $xb $y0 $y1 0.29}
    }

    if {[string match X* $net]} {
        pin $net metal3 $xb [expr {$yb - 0.2}]
    } elseif {[lsearch {BAP BAN BBP BBN} $net] < 0} {
        set yb $yBusTop
        pin $net metal3 $xb [expr {$yBusTop - 0.2}]
    }
    vwire metal3 $xb $ya $yb
}

save sampling_core
writeall force
select top cell
gds write sampling_core

if {![info exists ::keep_open]} {quit -noprompt}
