# =============================================================================
# ota.tcl    unity-buffer OTA layout, interdigitated pair and mirror
# =============================================================================
# Run from the project root. Every length below is in internal units of 5 nm.

source layout/primitives.tcl

set cell ota
open_cell $cell

# -----------------------------------------------------------------------------
# Procedures of this cell
# -----------------------------------------------------------------------------

# A device drawn without a fixed box is placed by its bounding box, whose
# centre need not be the subcell's origin, so the origin is taken from the
# subcell's own shapes.
proc recentre {name} {
    set def $::dev($name,def)
    set file [open $def.mag]
    set text [read $file]
    close $file
    set scale [expr {[string match "*magscale 1 2*" $text] ? 1 : 2}]
    set xs {}
    set ys {}
    foreach line [split $text "\n"] {
        if {[lindex $line 0] ne "rect"} continue
        lassign [lrange $line 1 4] x1 y1 x2 y2
        lappend xs [expr {$x1 * $scale}] [expr {$x2 * $scale}]
        lappend ys [expr {$y1 * $scale}] [expr {$y2 * $scale}]
    }
    set fixed [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set ::dev($name,cx)    [expr {$bx1 - [lindex $fixed 0]}]
    set ::dev($name,cy)    [expr {$by1 - [lindex $fixed 1]}]
    set ::dev($name,fixed) $fixed
}

# stripes cross the device's centre line; a ringed device's guard metal is
# the wide group off that line, and the rest are gate pads
proc parts {name {ringed 0}} {
    lassign $::dev($name,fixed) fx1 fy1 fx2 fy2
    set width [expr {$fx2 - $fx1}]
    set cy $::dev($name,cy)
    set stripes {}
    set gates {}
    set ring {}
    foreach g [absolute $name [groups $::dev($name,def) metal1]] {
        lassign $g x1 y1 x2 y2
        if {$y1 < $cy && $y2 > $cy} {
            lappend stripes $g
        } elseif {$ringed && $x2 - $x1 > 0.7 * $width} {
            lappend ring $g
        } else {
            lappend gates $g
        }
    }
    set ::dev($name,stripes) [lsort -command by_x $stripes]
    set ::dev($name,gates)   [lsort -command by_x $gates]
    set ::dev($name,ring)    $ring
}

# tap ring of width 34 on outer box x1 y1 x2 y2, in an n-well (kind n) or
# on the substrate (kind p), with metal1 on the $side edge only
proc tap_ring {net kind x1 y1 x2 y2 side} {
    set diff    [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set ix1 [expr {$x1 + 34}]
    set iy1 [expr {$y1 + 34}]
    set ix2 [expr {$x2 - 34}]
    set iy2 [expr {$y2 - 34}]
    foreach layer [list $diff locali] {
        foreach r [list "$x1 $y1 $x2 $iy1" "$x1 $iy2 $x2 $y2" "$x1 $y1 $ix1 $y2" "$ix2 $y1 $x2 $y2"] {
            box values {*}$r
            paint $layer
        }
    }
    foreach r [list "[expr {$x1+96}] $y1 [expr {$x2-96}] $iy1" "[expr {$x1+96}] $iy2 [expr {$x2-96}] $y2" \
                    "$x1 [expr {$y1+97}] $ix1 [expr {$y2-97}]" "$ix2 [expr {$y1+97}] $x2 [expr {$y2-97}]"] {
        box values {*}$r
        paint $contact
    }
    set y [expr {$side eq "top" ? $y2 - 17 : $y1 + 17}]
    box values $ix1 [expr {$y-17}] $ix2 [expr {$y+17}]
    paint viali
    rect metal1 $net [expr {$x1+22}] [expr {$y-23}] [expr {$x2-22}] [expr {$y+23}]
    if {$kind eq "n"} {
        box values [expr {$x1-36}] [expr {$y1-36}] [expr {$x2+36}] [expr {$y2+36}]
        paint nwell
    }
    return $y
}

# group of single-finger devices in a row, left to right
proc finger_row {names device x y args} {
    foreach name $names {
        place $name $device $x $y {*}$args
        set x [row_after $name]
    }
}

# source stripe joined in metal1 to the ring metal at height $rail
proc source_tie {name stripe rail} {
    lassign [lindex $::dev($name,stripes) $stripe] x1 y1 x2 y2
    if {$rail > $y2} { rect metal1 rail $x1 $y2 $x2 [expr {$rail+23}] } else { rect metal1 rail $x1 [expr {$rail-23}] $x2 $y1 }
}

# dummy: both stripes and the gate pad in one piece of metal1, tied to the ring
proc dummy_tie {name rail} {
    lassign [lindex $::dev($name,stripes) 0] ax1 ay1 ax2 ay2
    lassign [lindex $::dev($name,stripes) 1] bx1 by1 bx2 by2
    lassign [lindex $::dev($name,gates) 0] gx1 gy1 gx2 gy2
    if {$gy1 > $ay2} {
        rect metal1 rail $ax1 [expr {$ay2-60}] $bx2 $gy2
    } else {
        rect metal1 rail $ax1 $gy1 $bx2 [expr {$ay1+60}]
    }
    source_tie $name 0 $rail
    source_tie $name 1 $rail
}

# metal2 bus at height y over the chosen stripe of each finger, with a pin at
# the centre of finger $finger
proc drain_bus {fingers net y finger} {
    set xs {}
    foreach {name stripe} $fingers {
        set x [mid_x [lindex $::dev($name,stripes) $stripe]]
        via1 $net $x $y
        lappend xs $x
    }
    set px $::dev([lindex $fingers [expr {2 * $finger}]],cx)
    lappend xs $px
    rect metal2 $net [expr {[tcl::mathfunc::min {*}$xs]-34}] [expr {$y-34}] \
                     [expr {[tcl::mathfunc::max {*}$xs]+34}] [expr {$y+34}]
    via2 $net $px $y
    pin $net $px $y
}

# metal1 tab from each gate pad to a metal2 bus at height y, pin at finger
proc gate_bus {names net y finger} {
    set xs {}
    foreach name $names {
        set pad [lindex $::dev($name,gates) 0]
        set x [mid_x $pad]
        if {$y < [lindex $pad 1]} {
            rect metal1 $net [expr {$x-30}] $y [expr {$x+30}] [lindex $pad 3]
        } else {
            rect metal1 $net [expr {$x-30}] [lindex $pad 1] [expr {$x+30}] $y
        }
        via1 $net $x $y
        lappend xs $x
    }
    rect metal2 $net [expr {[tcl::mathfunc::min {*}$xs]-34}] [expr {$y-34}] \
                     [expr {[tcl::mathfunc::max {*}$xs]+34}] [expr {$y+34}]
    set px [expr {[lindex $xs $finger] + 200}]
    via2 $net $px $y
    pin $net $px $y
}

# metal1 strap over the gate pads of adjacent fingers, tapped at one finger
proc gate_strap {names net finger y} {
    set first [lindex $::dev([lindex $names 0],gates) 0]
    set last  [lindex $::dev([lindex $names end],gates) 0]
    rect metal1 $net [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $first 3]
    set pad [lindex $::dev([lindex $names $finger],gates) 0]
    set x [mid_x $pad]
    rect metal1 $net [expr {$x-30}] [lindex $pad 1] [expr {$x+30}] $y
    stack $net $x $y
    pin $net $x $y
}

# -----------------------------------------------------------------------------
# pfet row, left part: IB diode and tail on VDD
# -----------------------------------------------------------------------------
# Placed at height 0 first and lifted above the channel once the nfet row
# below is known.

set pfet_args {guard 1 topc 0 viagt 100}
place xmpb sky130_fd_pr__pfet_01v8 0 0 w 2 l 2 nf 1 {*}$pfet_args
place xmpt sky130_fd_pr__pfet_01v8 [row_after xmpb] 0 w 2 l 2 nf 5 {*}$pfet_args
set dy [expr {[fixed_edge xmpt top] - [fixed_edge xmpb top]}]
if {$dy != 0} { shift xmpb 0 $dy }

# tap ring's outer edge from a device box, and its n-well beyond the tap
set ring_space 134
set well_space 36

# The pair's n-well is on TAIL, so it keeps 2 um from the VDD well.
set pair_x [expr {[fixed_edge xmpt right] + [u 2.0] + $well_space + $ring_space}]

# -----------------------------------------------------------------------------
# nfet row: mirror array D A B B A D (A = M3, B = M4) and power-down tie
# -----------------------------------------------------------------------------

set mirror {xmdl xm3a xm4a xm4b xm3b xmdr}
finger_row $mirror sky130_fd_pr__nfet_01v8 $pair_x 0 w 2.65 l 4 nf 1 guard 0 botc 0

set mirror_left   [expr {[fixed_edge xmdl left] - $ring_space}]
set mirror_right  [expr {[fixed_edge xmdr right] + $ring_space}]
set mirror_bottom [expr {[fixed_edge xmdl bottom] - $ring_space}]
set mirror_top    [expr {[fixed_edge xmdl top] + 254}]

place xmnpd sky130_fd_pr__nfet_01v8 [expr {$mirror_right + [u 1.0]}] 0 w 0.42 l 0.15 nf 1 guard 1 botc 0 viagb 100

# -----------------------------------------------------------------------------
# Channel and input array D A B B A A B B A D (A = M1, B = M2)
# -----------------------------------------------------------------------------
# The mirror ring leaves room above for the gate tap, and the pair ring holds
# the INM and INP buses below the fingers.

set tracks {NM OUT TAIL IB INP INM PD}
set pitch  160
set chan_y0 [expr {max($mirror_top, [fixed_edge xmnpd top]) + 200}]
set chan_y1 [expr {$chan_y0 + ([llength $tracks] - 1) * $pitch}]

set pair {xpdl xm1a xm2a xm2b xm1b xm1c xm2c xm2d xm1d xpdr}
finger_row $pair sky130_fd_pr__pfet_01v8_lvt $pair_x 0 w 6 l 5 nf 1 guard 0 topc 0
set pair_bottom [fixed_edge xpdl bottom]
set inm_y [expr {$pair_bottom - 120}]
set inp_y [expr {$pair_bottom - 320}]
set lift  [expr {$chan_y1 + 260 - $inp_y}]
foreach name $pair { shift $name 0 $lift }
incr inm_y $lift
incr inp_y $lift

set pair_left   [expr {[fixed_edge xpdl left] - $ring_space}]
set pair_right  [expr {[fixed_edge xpdr right] + $ring_space}]
set pair_bottom [expr {$inp_y - 184}]
set pair_top    [expr {[fixed_edge xpdl top] + 94}]

set lift [expr {$chan_y1 + 300 - [fixed_edge xmpt bottom]}]
shift xmpb 0 $lift
shift xmpt 0 $lift

# one VDD well across the gap between the bias devices
box values [fixed_edge xmpb right] [expr {max([fixed_edge xmpb bottom], [fixed_edge xmpt bottom]) - 53}] \
           [fixed_edge xmpt left] [expr {[fixed_edge xmpt top] + 53}]
paint nwell

# -----------------------------------------------------------------------------
# Load capacitor right of the arrays
# -----------------------------------------------------------------------------

set cap_x [expr {max($pair_right + $well_space, [fixed_edge xmnpd right]) + [u 2.5]}]
place xcc sky130_fd_pr__cap_mim_m3_1 $cap_x [expr {$chan_y1 + 500}] w 8 l 8

writeall force
foreach name [concat $mirror $pair] {
    recentre $name
    parts $name
}
foreach name {xmpb xmpt xmnpd} { parts $name 1 }

# -----------------------------------------------------------------------------
# Guard rings and rails
# -----------------------------------------------------------------------------

set vss_y  [tap_ring VSS  p $mirror_left $mirror_bottom $mirror_right $mirror_top bottom]
set tail_y [tap_ring TAIL n $pair_left $pair_bottom $pair_right $pair_top top]

# the power-down tie's ring sits level with the mirror ring's metal
set ring_y [mid_y [lindex $dev(xmnpd,ring) 0]]
shift xmnpd 0 [expr {$vss_y - $ring_y}]
parts xmnpd 1

set vdd_y [fixed_edge xmpt top]
rect metal1 VDD [fixed_edge xmpb left] [expr {$vdd_y-23}] [fixed_edge xmpt right] [expr {$vdd_y+23}]

# -----------------------------------------------------------------------------
# Mirror wiring
# -----------------------------------------------------------------------------

foreach d {xmdl xmdr} { dummy_tie $d $vss_y }
# fingers mirrored about the array's centre, sources outward
foreach {name source} {xm3a 0 xm4a 0 xm4b 1 xm3b 1} { source_tie $name $source $vss_y }

set stripe_bottom [lindex [lindex $dev(xm3a,stripes) 0] 1]
drain_bus {xm3a 1 xm3b 0} NM  [expr {$stripe_bottom + 150}] 0
drain_bus {xm4a 1 xm4b 0} OUT [expr {$stripe_bottom + 350}] 0

# mirror gates: one strap, tapped from the diode side (NM)
gate_strap {xm3a xm4a xm4b xm3b} NM 3 [expr {[fixed_edge xm3b top] + 120}]

# power-down tie
mos_tie xmnpd even bottom
set drain [lindex $dev(xmnpd,stripes) 1]
set pd_y  [mid_y $drain]
via1 OUT [mid_x $drain] $pd_y
rect metal2 OUT [expr {[mid_x $drain]-34}] [expr {$pd_y-34}] [expr {[mid_x $drain]+200}] [expr {$pd_y+34}]
via2 OUT [expr {[mid_x $drain]+180}] $pd_y
pin  OUT [expr {[mid_x $drain]+180}] $pd_y
mos_gate xmnpd PD 0 top

# -----------------------------------------------------------------------------
# Input pair wiring
# -----------------------------------------------------------------------------

foreach d {xpdl xpdr} { dummy_tie $d $tail_y }
# fingers mirrored about the array's centre, sources outward
set left_half  {xm1a xm2a xm2b xm1b}
set right_half {xm1c xm2c xm2d xm1d}
foreach name $left_half  { source_tie $name 0 $tail_y }
foreach name $right_half { source_tie $name 1 $tail_y }

set stripe_bottom [lindex [lindex $dev(xm1a,stripes) 0] 1]
drain_bus {xm1a 1 xm1b 1 xm1c 0 xm1d 0} NM  [expr {$stripe_bottom + 150}] 0
drain_bus {xm2a 1 xm2b 1 xm2c 0 xm2d 0} OUT [expr {$stripe_bottom + 400}] 3
gate_bus {xm1a xm1b xm1c xm1d} INP $inp_y 2
gate_bus {xm2a xm2b xm2c xm2d} INM $inm_y 1

# TAIL from the ring metal down the array's left edge
set tail_x [expr {$pair_left + 60}]
stack TAIL $tail_x $tail_y
pin   TAIL $tail_x $tail_y

# -----------------------------------------------------------------------------
# Bias and tail wiring
# -----------------------------------------------------------------------------

mos_tie  xmpb even top
mos_bus  xmpb IB odd 160 0
mos_gate xmpb IB 0 bottom

mos_tie  xmpt even top
mos_bus  xmpt TAIL odd 160 2
mos_gate xmpt IB 0 bottom

# -----------------------------------------------------------------------------
# Capacitor terminals
# -----------------------------------------------------------------------------
# The top plate (metal4, OUT) comes down 1.7 um below the capacitor's metal3,
# which other metal3 must clear by 1.34 um. The bottom plate drops in metal3
# to the VSS rail at the capacitor's right edge.

set plates [lsort -command by_x [absolute xcc [groups $dev(xcc,def) metal4]]]
set top_plate [lindex $plates 0]
set bottom    [lindex [absolute xcc [groups $dev(xcc,def) metal3]] 0]
set cap_y [expr {[lindex $bottom 1] - 340}]
set out_x [mid_x $top_plate]
rect metal4 OUT [expr {$out_x-40}] [expr {$cap_y-40}] [expr {$out_x+40}] [lindex $top_plate 1]
via3 OUT $out_x $cap_y
pin  OUT $out_x $cap_y
set bot_x [expr {[lindex $bottom 2] - 100}]
rect metal1 VSS $mirror_left [expr {$vss_y-23}] $bot_x [expr {$vss_y+23}]
rect metal3 VSS [expr {$bot_x-60}] $vss_y [expr {$bot_x+60}] [lindex $bottom 1]
stack VSS $bot_x $vss_y

# -----------------------------------------------------------------------------
# Channel: metal3 drops to one metal4 track a net
# -----------------------------------------------------------------------------

set y $chan_y0
foreach net $tracks {
    route $net $y
    incr y $pitch
}

set faults [routing_conflicts]

# -----------------------------------------------------------------------------
# Ports, in the schematic's order
# -----------------------------------------------------------------------------

set ports [list \
    VDD metal1 [expr {[fixed_edge xmpb left] + 100}] $vdd_y \
    VSS metal1 [expr {$mirror_right + 100}] $vss_y \
    INP metal4 [lindex $track(INP) 0] [lindex $track(INP) 1] \
    INM metal4 [lindex $track(INM) 0] [lindex $track(INM) 1] \
    IB  metal4 [lindex $track(IB) 0]  [lindex $track(IB) 1] \
    OUT metal4 [lindex $track(OUT) 0] [lindex $track(OUT) 1] \
    PD  metal4 [lindex $track(PD) 0]  [lindex $track(PD) 1]]
label_ports $ports
close_cell $cell $faults
