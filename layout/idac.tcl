# =============================================================================
# idac.tcl    5-bit current DAC, common-centroid unit array
# =============================================================================
# Run from the project root. Every length below is in internal units of 5 nm.

source layout/primitives.tcl

set cell idac
open_cell $cell

# -----------------------------------------------------------------------------
# Local procedures
# -----------------------------------------------------------------------------

# Stripes, gate pads and ring metal of a MOS. mos_parts takes the inverters'
# short stripes for gate pads, so stripes are told apart by their shape here.
proc parts {name} {
    lassign $::dev($name,fixed) fx1 fy1 fx2 fy2
    set width [expr {$fx2 - $fx1}]
    set stripes {}
    set gates {}
    set ring {}
    foreach g [absolute $name [groups $::dev($name,def) metal1]] {
        lassign $g x1 y1 x2 y2
        if {$x2 - $x1 > 0.7 * $width} {
            lappend ring $g
        } elseif {$y2 - $y1 > $x2 - $x1} {
            lappend stripes $g
        } else {
            lappend gates $g
        }
    }
    set ::dev($name,stripes) [lsort -command by_x $stripes]
    set ::dev($name,gates)   [lsort -command by_x $gates]
    set ::dev($name,ring)    $ring
}

# via stack on the middle of a stripe, as a pin
proc stripe_pin {name index net} {
    set s [lindex $::dev($name,stripes) $index]
    stack $net [mid_x $s] [mid_y $s]
    pin $net [mid_x $s] [mid_y $s]
}

# The inverters' stripes are too close for a via on each and too close to
# the gate pin for a drop, so the drain pin is moved sideways in metal2.
proc jog_pin {name index net dx} {
    set s [lindex $::dev($name,stripes) $index]
    set x [mid_x $s]
    set y [mid_y $s]
    via1 $net $x $y
    rect metal2 $net [expr {$x-34}] [expr {$y-34}] [expr {$x+$dx+40}] [expr {$y+34}]
    via2 $net [expr {$x+$dx}] $y
    pin $net [expr {$x+$dx}] $y
}

# metal3 riser from a stripe to its channel track
proc riser {net x y track_y} {
    stack $net $x $y
    rect metal3 $net [expr {$x-40}] $y [expr {$x+40}] $track_y
    via2 $net $x $track_y
}

proc place_at_top {name device x top args} {
    place $name $device $x 0 {*}$args
    shift $name 0 [expr {$top - [fixed_edge $name top]}]
}

proc place_at_bottom {name device x bottom args} {
    place $name $device $x 0 {*}$args
    shift $name 0 [expr {$bottom - [fixed_edge $name bottom]}]
}

# substrate tap strip with metal1 over its contacts
proc tap_strip {net x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint psd
    box values [expr {$x1+26}] [expr {$y1+26}] [expr {$x2-26}] [expr {$y2-26}]
    paint psc
    paint viali
    rect metal1 $net $x1 $y1 $x2 $y2
}

proc tap_ring {net x1 y1 x2 y2 width} {
    tap_strip $net $x1 $y1 $x2 [expr {$y1+$width}]
    tap_strip $net $x1 [expr {$y2-$width}] $x2 $y2
    tap_strip $net $x1 $y1 [expr {$x1+$width}] $y2
    tap_strip $net [expr {$x2-$width}] $y1 $x2 $y2
}

# -----------------------------------------------------------------------------
# Unit array
# -----------------------------------------------------------------------------
# One character a unit, top row first. Each group is point-symmetric about
# the centre unit (bit 0). The half unit is MH0_0 (A) with MH0_1 (H) at its
# mirror site. MH1_0 (B) is a single unit, so it sits beside the centre with
# a diode unit at its mirror site.
#   R MND (NREF)   I MI0 (D0)   0-4 MUk (DBk)
#   A MH0_0 (DX0, source HMID)  H MH0_1 (HMID)  B MH1_0 (DX1)
#   C MH2 (DX2)    D MH3 (DX3)

set unit_map {
    RRIR4RRIRR3RRIRR4RIRR
    RIRDR4RRIRRRIRR4R3RIR
    RR4RIR3RRI2IRRDRIR4RR
    RIR4RCR2RAIRR3RIR4RRR
    RRRRRRRRB101RRRRRRRRR
    RRR4RIR3RRIHR2RCR4RIR
    RR4RIRDRRI2IRR3RIR4RR
    RIR3R4RRIRRRIRR4RDRIR
    RRIR4RRIRR3RRIRR4RIRR
}
set drain_of    {R NREF I D0 0 DB0 1 DB1 2 DB2 3 DB3 4 DB4 A DX0 H HMID B DX1 C DX2 D DX3}
set unit_count  {R 119 I 30 0 1 1 2 2 4 3 8 4 16 A 1 H 1 B 1 C 2 D 4}
set track_order {NREF D0 DB4 DB3 DB2 DB1 DB0 DX3 DX2 DX1 DX0 HMID}

set rows [llength $unit_map]
set cols [string length [lindex $unit_map 0]]
foreach {kind count} $unit_count {
    set found [llength [regexp -all -inline $kind [join $unit_map ""]]]
    if {$found != $count} { error "unit map holds $found of $kind, expected $count" }
}

# nets on each row's channel, in track order
set max_tracks 0
for {set r 0} {$r < $rows} {incr r} {
    set line [lindex $unit_map [expr {$rows - 1 - $r}]]
    set nets {}
    foreach kind [split $line ""] { lappend nets [dict get $drain_of $kind] }
    if {[string first A $line] >= 0} { lappend nets HMID }
    set row_tracks($r) [lmap n $track_order {expr {$n in $nets ? $n : [continue]}}]
    set max_tracks [expr {max($max_tracks, [llength $row_tracks($r)])}]
}

# Site pitch: 1400 leaves 62 between the metal3 risers of MH0_0's source
# and its left neighbour's drain. Row pitch: the channel's metal2 tracks
# above the gate strap, clear of the next row's drain vias.
set pitch_x     1400
set track_y0    300
set track_pitch 110
set pitch_y [expr {$track_y0 + ($max_tracks - 1) * $track_pitch + 40 + 60 + 80}]

# site centres, with the dummy sites at index -1 and one past the last
proc site_x {c} { return [expr {($c + 1) * $::pitch_x + 700}] }
proc site_y {r} { return [expr {($r + 1) * $::pitch_y + 700}] }

for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $cols} {incr c} {
        place xu[expr {$r+1}]_[expr {$c+1}] sky130_fd_pr__nfet_01v8 \
            [expr {[site_x $c] - 658}] [expr {[site_y $r] - 207}] \
            w 1.5 l 6 nf 1 guard 0 botc 0
        if {$r == -1 && $c == -1} {
            writeall force
            parts xu0_0
            if {$dev(xu0_0,cx) != [site_x -1] || $dev(xu0_0,cy) != [site_y -1]} {
                error "unit is not centred on its site"
            }
        }
    }
}

# unit terminals relative to the centre
lassign [lindex $dev(xu0_0,stripes) 1] sx1 sy1 sx2 sy2
set drain_x    [expr {($sx1 + $sx2) / 2 - [site_x -1]}]
set stripe_x1  [expr {$sx1 - [site_x -1]}]
set stripe_x2  [expr {$sx2 - [site_x -1]}]
set stripe_bot [expr {$sy1 - [site_y -1]}]
set stripe_top [expr {$sy2 - [site_y -1]}]
set stripe_mid [expr {($stripe_bot + $stripe_top) / 2}]
lassign [lindex $dev(xu0_0,ring) 0] gx1 gy1 gx2 gy2
set pad_x     [expr {$gx2 - [site_x -1]}]
set pad_bot   [expr {$gy1 - [site_y -1]}]
set pad_top   [expr {$gy2 - [site_y -1]}]

# Each row's VSS strap lies on a substrate tap, because Magic's latch-up rule
# (LU.2) wants every n-diffusion within 15 um of a p-tap.
set strap_bot -400
set strap_top -300

# -----------------------------------------------------------------------------
# Tap ring around the array
# -----------------------------------------------------------------------------

set ring_w  120
set ring_x1 [expr {[site_x -1] - 658 - 200 - $ring_w}]
set ring_x2 [expr {[site_x $cols] + 658 + 200 + $ring_w}]
set ring_y1 [expr {[site_y -1] + $strap_bot - 100 - $ring_w}]
set ring_y2 [expr {[site_y $rows] + $pad_top + 200 + $ring_w}]
tap_ring VSS $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_w

# -----------------------------------------------------------------------------
# Unit wiring
# -----------------------------------------------------------------------------

# left stripe (source) or right stripe (drain) down to the row's VSS strap
proc to_strap {x y side} {
    set sign [expr {$side eq "left" ? -1 : 1}]
    rect metal1 VSS [expr {$x + $sign * $::stripe_x1}] [expr {$y + $::strap_bot}] \
                    [expr {$x + $sign * $::stripe_x2}] [expr {$y + $::stripe_bot}]
}

proc track_y {r net} {
    return [expr {[site_y $r] + $::track_y0 + [lsearch $::row_tracks($r) $net] * $::track_pitch}]
}

for {set r -1} {$r <= $rows} {incr r} {
    set y [site_y $r]
    tap_strip VSS $ring_x1 [expr {$y + $strap_bot}] $ring_x2 [expr {$y + $strap_top}]
    set dummy_row [expr {$r < 0 || $r >= $rows}]
    if {!$dummy_row} {
        set line [lindex $unit_map [expr {$rows - 1 - $r}]]
        rect metal1 NREF [expr {[site_x 0] - $stripe_x2}] [expr {$y + $pad_bot}] \
                         [expr {[site_x [expr {$cols-1}]] + $stripe_x2}] [expr {$y + $pad_top}]
    }
    set diode_tapped 0
    for {set c -1} {$c <= $cols} {incr c} {
        set x [site_x $c]
        if {$dummy_row || $c < 0 || $c >= $cols} {
            # dummy: gate pad to the source stripe, both stripes to VSS
            to_strap $x $y left
            to_strap $x $y right
            rect metal1 VSS [expr {$x - $stripe_x2}] [expr {$y + $stripe_top}] \
                            [expr {$x - $pad_x + 12}] [expr {$y + $pad_top}]
            continue
        }
        set kind [string index $line $c]
        set net [dict get $drain_of $kind]
        if {$kind eq "A"} {
            riser HMID [expr {$x - $drain_x}] [expr {$y + $stripe_mid}] [track_y $r HMID]
            lappend riser_x($r,HMID) [expr {$x - $drain_x}]
        } else {
            to_strap $x $y left
        }
        if {$kind eq "R"} {
            # diode: drain to the gate strap, one riser a row
            rect metal1 NREF [expr {$x + $stripe_x1}] [expr {$y + $stripe_top}] \
                             [expr {$x + $stripe_x2}] [expr {$y + $pad_bot}]
            if {$diode_tapped} continue
            set diode_tapped 1
        }
        riser $net [expr {$x + $drain_x}] [expr {$y + $stripe_mid}] [track_y $r $net]
        lappend riser_x($r,$net) [expr {$x + $drain_x}]
    }
}

# -----------------------------------------------------------------------------
# Drain columns left of the ring
# -----------------------------------------------------------------------------
# One metal3 column a net joins the rows' metal2 tracks. Each column but
# HMID continues down to the channel under the switch row.

set column_x0 [expr {$ring_x1 - 300}]
set index 0
foreach net $track_order {
    set x [expr {$column_x0 - $index * 160}]
    set ys {}
    for {set r 0} {$r < $rows} {incr r} {
        if {![info exists riser_x($r,$net)]} continue
        set ty [track_y $r $net]
        set x2 [tcl::mathfunc::max {*}$riser_x($r,$net)]
        rect metal2 $net [expr {$x-40}] [expr {$ty-40}] [expr {$x2+40}] [expr {$ty+40}]
        via2 $net $x $ty
        lappend ys $ty
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal3 $net [expr {$x-40}] [expr {$y1-40}] [expr {$x+40}] [expr {$y2+40}]
    if {$net ne "HMID"} { pin $net $x $y1 }
    incr index
}

# -----------------------------------------------------------------------------
# Switch row under the array
# -----------------------------------------------------------------------------
# nfets with their own rings, gate pins down to the channel and the ring's
# metal on top, joined to the array's ring as VSS.

set sw_args  {guard 1 topc 0 viagt 100}
set sw_top   [expr {$ring_y1 - 300}]
set switches {}

set x [expr {$ring_x1 + 200}]
proc add_switch {name w l} {
    place_at_top $name sky130_fd_pr__nfet_01v8 $::x $::sw_top w $w l $l nf 1 {*}$::sw_args
    lappend ::switches $name
    set ::x [row_after $name]
}
for {set k 0} {$k < 5} {incr k} {
    set inverter_x($k) $x
    add_switch xmin$k 0.5 0.15
    set x [expr {$x + 300}]
}
add_switch xms0 0.8 1.5
for {set k 0} {$k < 5} {incr k} {
    add_switch xmso$k 0.8 1.5
    add_switch xmsd$k 0.8 1.5
}
for {set k 0} {$k < 4} {incr k} {
    add_switch xmxo$k 0.8 1.5
    add_switch xmxd$k 0.8 1.5
}

set sw_bottom [tcl::mathfunc::min {*}[lmap d $switches {fixed_edge $d bottom}]]
set sw_right  [fixed_edge [lindex $switches end] right]
rect metal1 VSS [fixed_edge xmin0 left] [expr {$sw_top - 23}] $sw_right [expr {$ring_y1 + 60}]

# -----------------------------------------------------------------------------
# Mirror and inverter pfet row
# -----------------------------------------------------------------------------

set chan_y0 [expr {$sw_bottom - 300}]
set tracks  {IOUT D0 DB4 DB3 DB2 DB1 DB0 DX3 DX2 DX1 DX0
             CODE0 CODE1 CODE2 CODE3 CODE4 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4
             VDD IB NREF}
set channel_pitch 160
set chan_y1 [expr {$chan_y0 - ([llength $tracks] - 1) * $channel_pitch}]

# inverter pfets under their nfets, so that both share their pins' columns
set p_args {guard 1 botc 0 viagb 100}
set pfets  {}
for {set k 0} {$k < 5} {incr k} {
    place_at_bottom xmip$k sky130_fd_pr__pfet_01v8 $inverter_x($k) 0 w 1.2 l 0.15 nf 1 {*}$p_args
    lappend pfets xmip$k
}
place_at_bottom xmpd sky130_fd_pr__pfet_01v8 [expr {[row_after xmip4] + 300}] 0 w 2 l 18 nf 4 {*}$p_args
place_at_bottom xmpr sky130_fd_pr__pfet_01v8 [row_after xmpd] 0 w 2 l 18 nf 4 {*}$p_args
lappend pfets xmpd xmpr

# bottoms level, tallest top 1.5 um under the channel
set p_height [tcl::mathfunc::max {*}[lmap d $pfets {fixed_edge $d top}]]
set p_bottom [expr {$chan_y1 - 300 - $p_height}]
foreach d $pfets { shift $d 0 $p_bottom }

# one nwell across the gaps
for {set i 1} {$i < [llength $pfets]} {incr i} {
    set a [lindex $pfets [expr {$i-1}]]
    set b [lindex $pfets $i]
    set high [expr {min([fixed_edge $a top], [fixed_edge $b top]) + 53}]
    box values [fixed_edge $a right] [expr {$p_bottom - 53}] [fixed_edge $b left] $high
    paint nwell
}

# VDD rises to the channel in the gap between the mirror pfets
set vdd_x [expr {[fixed_edge xmpd right] + 60}]
set vdd_left [expr {[fixed_edge xmip0 left] - 300}]
rect metal1 VDD $vdd_left [expr {$p_bottom - 23}] [fixed_edge xmpr right] [expr {$p_bottom + 23}]

# -----------------------------------------------------------------------------
# Device wiring
# -----------------------------------------------------------------------------

writeall force
foreach d [concat $switches $pfets] { parts $d }

mos_gate   xms0 VDD 0 bottom
stripe_pin xms0 0 IOUT
stripe_pin xms0 1 D0

for {set k 0} {$k < 5} {incr k} {
    mos_gate   xmso$k CODE$k 0 bottom
    stripe_pin xmso$k 1 DB$k
    mos_gate   xmsd$k CODEB$k 0 bottom
    stripe_pin xmsd$k 0 VDD
    stripe_pin xmsd$k 1 DB$k
}
for {set k 0} {$k < 4} {incr k} {
    mos_gate   xmxo$k CODE4 0 bottom
    stripe_pin xmxo$k 0 DB$k
    stripe_pin xmxo$k 1 DX$k
    mos_gate   xmxd$k CODEB4 0 bottom
    stripe_pin xmxd$k 0 VDD
    stripe_pin xmxd$k 1 DX$k
}

# output strap: bits 0 to 3 onto IOUT
for {set k 0} {$k < 4} {incr k} {
    stripe_pin xmso$k 0 IOUT
}

# output strap: bit 4 onto IOUT
stripe_pin xmso4 0 IOUT

# code inverters
for {set k 0} {$k < 5} {incr k} {
    mos_tie  xmin$k even top
    jog_pin  xmin$k 1 CODEB$k 300
    mos_gate xmin$k CODE$k 0 bottom
    mos_tie  xmip$k even bottom
    jog_pin  xmip$k 1 CODEB$k 300
    mos_gate xmip$k CODE$k 0 top
}

# IB diode and mirror
lassign [lindex $dev(xmpd,stripes) 0] - y1 - y2
set band [expr {($y2 - $y1) / 2}]
mos_tie  xmpd even bottom
mos_bus  xmpd IB odd $band 0
mos_gate xmpd IB 3 top
mos_tie  xmpr even bottom
mos_bus  xmpr NREF odd $band 0
mos_gate xmpr IB 3 top

stack VDD $vdd_x $p_bottom
pin   VDD $vdd_x $p_bottom

# -----------------------------------------------------------------------------
# Channel: metal3 drops to one metal4 track a net
# -----------------------------------------------------------------------------

set y $chan_y0
foreach net $tracks {
    route $net $y
    incr y -$channel_pitch
}

set faults [routing_conflicts]

# -----------------------------------------------------------------------------
# Ports, in the schematic's order
# -----------------------------------------------------------------------------

set ports [list \
    VDD metal1 [expr {$vdd_left + 100}] $p_bottom \
    VSS metal1 [expr {[fixed_edge xmin0 left] + 100}] [expr {$ring_y1 - 150}]]
foreach net {IB CODE0 CODE1 CODE2 CODE3 CODE4 IOUT} {
    lappend ports $net metal4 [lindex $track($net) 0] [lindex $track($net) 1]
}
label_ports $ports
close_cell $cell $faults
