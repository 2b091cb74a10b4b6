# =============================================================================
# comparator.tcl    Schmitt comparator layout, common-centroid pair and loads
# =============================================================================
# Run from the project root. Every length below is in internal units of 5 nm.

source layout/primitives.tcl

set cell comparator
open_cell $cell

# -----------------------------------------------------------------------------
# Procedures for this cell
# -----------------------------------------------------------------------------

set nfet_args {guard 1 botc 0 viagb 100}
set pfet_args {guard 1 topc 0 viagt 100}

proc device {name device x y args} {
    place $name $device $x $y {*}$args
    set ::dev($name,guard) 1
}

# One finger per instance, so that the halves of a pair can be interleaved.
# nfet gates are contacted at the top and pfet gates at the bottom, towards
# the channel.
proc matched_row {group device kind l x y gap fingers} {
    set contacts [expr {$kind eq "nfet" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set names {}
    foreach {name w drain gate} $fingers {
        place $name $device $x $y w $w l $l nf 1 guard 0 {*}$contacts
        set ::dev($name,guard) 0
        set ::dev($name,drain) $drain
        set ::dev($name,gate)  $gate
        lappend names $name
        set x [expr {[fixed_edge $name right] + $gap}]
    }
    set ::group($group,fingers) $names
    set ::group($group,kind)    $kind
}

# ring box: 0.4 um clear of the fingers, 0.17 um of tap
proc ring_box {group} {
    set names $::group($group,fingers)
    set x1 [tcl::mathfunc::min {*}[lmap d $names {fixed_edge $d left}]]
    set y1 [tcl::mathfunc::min {*}[lmap d $names {fixed_edge $d bottom}]]
    set x2 [tcl::mathfunc::max {*}[lmap d $names {fixed_edge $d right}]]
    set y2 [tcl::mathfunc::max {*}[lmap d $names {fixed_edge $d top}]]
    return [list [expr {$x1-114}] [expr {$y1-114}] [expr {$x2+114}] [expr {$y2+114}]]
}

proc group_edge {group side} {
    lassign [ring_box $group] x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
}

proc shift_group {group dx dy} {
    foreach name $::group($group,fingers) { shift $name $dx $dy }
}

# The magic writer leaves magscale out of a subcell whose coordinates are all
# even, and such a file is in units of 10 nm, so its raw shapes are doubled
# here as groups does for its own.
proc parts {name} {
    set def $::dev($name,def)
    set file [open $def.mag]
    set text [read $file]
    close $file
    set scale [expr {[string first "magscale 1 2" $text] >= 0 ? 1 : 2}]
    set rects [groups $def metal1]

    # A finger with its gate contacted on one side only is not centred on its
    # origin, so place's centre is moved to the origin here.
    if {!$::dev($name,guard)} {
        set all {}
        foreach line [split $text \n] {
            if {[lindex $line 0] eq "rect"} { lappend all [lmap v [lrange $line 1 4] {expr {$v * $scale}}] }
        }
        set x1 [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap r $all {lindex $r 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap r $all {lindex $r 3}]]
        set ::dev($name,cx) [expr {[fixed_edge $name left] - $x1}]
        set ::dev($name,cy) [expr {[fixed_edge $name bottom] - $y1}]
        set ::dev($name,fixed) [list $x1 $y1 $x2 $y2]
    }
    set width [expr {[fixed_edge $name right] - [fixed_edge $name left]}]
    set stripes {}
    set gates {}
    set ring {}
    foreach g [absolute $name $rects] {
        lassign $g x1 y1 x2 y2
        if {$::dev($name,guard) && $x2 - $x1 > 0.7 * $width} {
            lappend ring $g
        } elseif {$y2 - $y1 > $x2 - $x1 + 20} {
            lappend stripes $g
        } else {
            lappend gates $g
        }
    }
    set ::dev($name,stripes) [lsort -command by_x $stripes]
    set ::dev($name,gates)   [lsort -command by_x $gates]
    set ::dev($name,ring)    $ring
}

# tap ring with metal1 on the rail side, in the well of its kind
proc tap_ring {group net rail_side} {
    lassign [ring_box $group] x1 y1 x2 y2
    if {$::group($group,kind) eq "nfet"} {
        lassign {psubdiff psubdiffcont pwell} diff cont well
    } else {
        lassign {nsubdiff nsubdiffcont nwell} diff cont well
    }
    set sides [list [list $x1 $y1 $x2 [expr {$y1+34}]] [list $x1 [expr {$y2-34}] $x2 $y2] \
                    [list $x1 $y1 [expr {$x1+34}] $y2] [list [expr {$x2-34}] $y1 $x2 $y2]]
    foreach side $sides { rect locali $net {*}$side }
    foreach side $sides { rect $diff $net {*}$side }
    rect $cont $net [expr {$x1+96}] $y1 [expr {$x2-96}] [expr {$y1+34}]
    rect $cont $net [expr {$x1+96}] [expr {$y2-34}] [expr {$x2-96}] $y2
    rect $cont $net $x1 [expr {$y1+96}] [expr {$x1+34}] [expr {$y2-96}]
    rect $cont $net [expr {$x2-34}] [expr {$y1+96}] $x2 [expr {$y2-96}]
    set yc [expr {$rail_side eq "bottom" ? $y1 + 17 : $y2 - 17}]
    rect viali  $net [expr {$x1+34}] [expr {$yc-17}] [expr {$x2-34}] [expr {$yc+17}]
    rect metal1 $net [expr {$x1+22}] [expr {$yc-23}] [expr {$x2-22}] [expr {$yc+23}]
    rect $well $net [expr {$x1-36}] [expr {$y1-36}] [expr {$x2+36}] [expr {$y2+36}]
    set ::group($group,rail) $yc
}

# sources, and every terminal of a dummy, to the ring's metal1
proc tie_fingers {group net rail_side} {
    set yc $::group($group,rail)
    foreach name $::group($group,fingers) {
        lassign $::dev($name,stripes) source drain
        set gate [lindex $::dev($name,gates) 0]
        set tied [list $source]
        if {$::dev($name,drain) eq "-"} {
            lappend tied $drain
            if {$rail_side eq "bottom"} {
                rect metal1 $net [lindex $source 0] [expr {[lindex $source 3]-60}] [lindex $drain 2] [lindex $gate 3]
            } else {
                rect metal1 $net [lindex $source 0] [lindex $gate 1] [lindex $drain 2] [expr {[lindex $source 1]+60}]
            }
        }
        foreach stripe $tied {
            lassign $stripe x1 y1 x2 y2
            if {$rail_side eq "bottom"} { rect metal1 $net $x1 $yc $x2 $y1 } else { rect metal1 $net $x1 $y2 $x2 $yc }
        }
    }
}

# metal2 line at y with via1 at xs and a via2 pin at column x
proc line_pin {net y xs column} {
    foreach x $xs { via1 $net $x $y }
    lappend xs $column
    rect metal2 $net [expr {[tcl::mathfunc::min {*}$xs]-34}] [expr {$y-34}] \
                     [expr {[tcl::mathfunc::max {*}$xs]+34}] [expr {$y+34}]
    via2 $net $column $y
    pin $net $column $y
}

# drain band across the diffusion, $band above the stripes' lower end
proc drain_band {group net band column} {
    set xs {}
    foreach name $::group($group,fingers) {
        if {$::dev($name,drain) ne $net} continue
        set stripe [lindex $::dev($name,stripes) 1]
        lappend xs [mid_x $stripe]
        set y [expr {[lindex $stripe 1] + $band}]
    }
    line_pin $net $y $xs $column
}

# source band, for a pair whose sources are not on a rail
proc source_band {group net band column} {
    set xs {}
    foreach name $::group($group,fingers) {
        if {$::dev($name,drain) eq "-"} continue
        set stripe [lindex $::dev($name,stripes) 0]
        lappend xs [mid_x $stripe]
        set y [expr {[lindex $stripe 1] + $band}]
    }
    line_pin $net $y $xs $column
}

# gate line outside the ring, $offset beyond its edge on the gate side
proc gate_line {group net offset column} {
    set xs {}
    if {$::group($group,kind) eq "nfet"} {
        set y [expr {[group_edge $group top] + $offset}]
    } else {
        set y [expr {[group_edge $group bottom] - $offset}]
    }
    foreach name $::group($group,fingers) {
        if {$::dev($name,gate) ne $net} continue
        set pad [lindex $::dev($name,gates) 0]
        set x [mid_x $pad]
        if {$::group($group,kind) eq "nfet"} {
            rect metal1 $net [expr {$x-30}] [lindex $pad 1] [expr {$x+30}] $y
        } else {
            rect metal1 $net [expr {$x-30}] $y [expr {$x+30}] [lindex $pad 3]
        }
        lappend xs $x
    }
    line_pin $net $y $xs $column
}

proc drain_x {name}  { return [mid_x [lindex $::dev($name,stripes) 1]] }
proc source_x {name} { return [mid_x [lindex $::dev($name,stripes) 0]] }
proc gate_x {name}   { return [mid_x [lindex $::dev($name,gates) 0]] }

# single-finger drain: the pin sits 1 um right of the stripe, clear of the
# gate pin
proc side_pin {name net offset} {
    set stripe [lindex $::dev($name,stripes) 1]
    set x [mid_x $stripe]
    set y [expr {[lindex $stripe 1] + $offset}]
    via1 $net $x $y
    rect metal2 $net [expr {$x-34}] [expr {$y-34}] [expr {$x+200}] [expr {$y+34}]
    via2 $net [expr {$x+200}] $y
    pin $net [expr {$x+200}] $y
}

# nwell joining two neighbours up to the VDD rail's well edge
proc well_bridge {x1 bottom1 x2 bottom2} {
    box values $x1 [expr {max($bottom1, $bottom2)}] $x2 [expr {$::ptop + 53}]
    paint nwell
}

# -----------------------------------------------------------------------------
# nfet row: loads, output copies, inverters, power-down
# -----------------------------------------------------------------------------
# Loads, left to right: dummy, M3 M4 M5 M6 M6 M5 M4 M3, dummy, so that both
# the diodes and the cross pair share one centre. The VSS rail is at y = 0,
# and the fingers stand 0.49 um above it, inside the ring.

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

matched_row loads $nfet nfet 2.25 114 97 60 {
    xld1 4.5   -  -
    xm3a 4.5   NA NA
    xm4a 6.975 NA NB
    xm5a 6.975 NB NA
    xm6a 4.5   NB NB
    xm6b 4.5   NB NB
    xm5b 6.975 NB NA
    xm4b 6.975 NA NB
    xm3b 4.5   NA NA
    xld2 4.5   -  -
}

set x [expr {[group_edge loads right] + 200 + 114}]
matched_row copies $nfet nfet 2.25 $x 97 60 {
    xcd1 4.5 -  -
    xm7a 4.5 X  NA
    xm8a 4.5 Y  NB
    xm8b 4.5 Y  NB
    xm7b 4.5 X  NA
    xcd2 4.5 -  -
}

set x [expr {[group_edge copies right] + 140}]
device xmo1n $nfet $x 0 w 0.5 l 0.15 nf 1 {*}$nfet_args
device xmo2n $nfet [row_after xmo1n] 0 w 0.8 l 0.15 nf 1 {*}$nfet_args
device xmnpd $nfet [row_after xmo2n] 0 w 0.42 l 0.15 nf 1 {*}$nfet_args

set nrow {xmo1n xmo2n xmnpd}

# -----------------------------------------------------------------------------
# pfet row: bias, tail, input pair, output mirror, inverters
# -----------------------------------------------------------------------------
# Placed with the tops at a trial height and moved up as one once the channel
# is known. The pair's well is on TAIL, so its ring starts 2 um from the
# neighbours on both sides, which leaves 1.5 um between the wells (1.27 um is
# the nwell spacing), and it stays 1 um under the VDD rail that passes above.

device xmpb $pfet 0 0 w 2 l 2 nf 2 {*}$pfet_args
device xmpt $pfet [row_after xmpb] 0 w 2 l 2 nf 4 {*}$pfet_args

set x [expr {[fixed_edge xmpt right] + 400 + 114}]
matched_row pair $plvt pfet 0.6 $x 0 60 {
    xpd1 4 -  -
    xm1a 4 NA INP
    xm2a 4 NB INM
    xm2b 4 NB INM
    xm1b 4 NA INP
    xpd2 4 -  -
}

set x [expr {[group_edge pair right] + 400 + 114}]
matched_row mirror $pfet pfet 0.6 $x 0 60 {
    xmd1  2 -  -
    xm9a  2 Y  Y
    xm10a 2 X  Y
    xm10b 2 X  Y
    xm9b  2 Y  Y
    xmd2  2 -  -
}

set x [expr {[group_edge mirror right] + 140}]
device xmo1p $pfet $x 0 w 1.2 l 0.15 nf 1 {*}$pfet_args
device xmo2p $pfet [row_after xmo1p] 0 w 2 l 0.15 nf 1 {*}$pfet_args

set prow {xmpb xmpt xmo1p xmo2p}
set ptop [tcl::mathfunc::max {*}[lmap d $prow {fixed_edge $d top}]]
foreach d $prow {
    set dy [expr {$ptop - [fixed_edge $d top]}]
    if {$dy != 0} { shift $d 0 $dy }
}
shift_group mirror 0 [expr {$ptop - 17 - [group_edge mirror top]}]
shift_group pair   0 [expr {$ptop - 200 - 17 - [group_edge pair top]}]

# lowest pfet metal: gate pins 0.5 um under the devices, two gate lines under
# the pair's ring
set plow [expr {min([tcl::mathfunc::min {*}[lmap d $prow {fixed_edge $d bottom}]] - 140,
                    [group_edge pair bottom] - 320, [group_edge mirror bottom] - 180)}]

# -----------------------------------------------------------------------------
# nfet wiring
# -----------------------------------------------------------------------------

writeall force
set matched [concat $group(loads,fingers) $group(copies,fingers)]
foreach d [concat $nrow $matched] { parts $d }

tap_ring loads  VSS bottom
tap_ring copies VSS bottom
tie_fingers loads  VSS bottom
tie_fingers copies VSS bottom

drain_band loads NA 200 [drain_x xm4a]
drain_band loads NB 360 [drain_x xm5b]
gate_line  loads NA 140 [drain_x xm4a]
gate_line  loads NB 280 [drain_x xm5b]

drain_band copies X 200 [drain_x xm7b]
drain_band copies Y 360 [drain_x xm8a]
gate_line  copies NA 140 [gate_x xm7a]
gate_line  copies NB 280 [gate_x xm8b]

foreach d $nrow { mos_tie $d even bottom }
mos_gate xmo1n X  0 top
side_pin xmo1n XB 40
mos_gate xmo2n XB 0 top
side_pin xmo2n OUT 60
mos_gate xmnpd PD 0 top
side_pin xmnpd X  40

set vss_y 0
rect metal1 VSS [group_edge loads left] -23 [fixed_edge xmnpd right] 23

# -----------------------------------------------------------------------------
# Channel height and the pfet row's final place
# -----------------------------------------------------------------------------

set tracks {PD X OUT XB Y NA NB TAIL IB INP INM}
set pitch  160
set ntop   [tcl::mathfunc::max {*}[lmap s $shapes {lindex $s 5}]]
set chan_y0 [expr {$ntop + 200}]
set chan_y1 [expr {$chan_y0 + ([llength $tracks] - 1) * $pitch}]
set dy [expr {$chan_y1 + 200 - $plow}]
foreach d $prow { shift $d 0 $dy }
shift_group pair   0 $dy
shift_group mirror 0 $dy
set ptop [expr {$ptop + $dy}]

# -----------------------------------------------------------------------------
# pfet wiring
# -----------------------------------------------------------------------------

writeall force
set matched [concat $group(pair,fingers) $group(mirror,fingers)]
foreach d [concat $prow $matched] { parts $d }

tap_ring pair   TAIL top
tap_ring mirror VDD  top
tie_fingers pair   TAIL top
tie_fingers mirror VDD  top

source_band pair TAIL 520 [source_x xm1b]
drain_band  pair NA 200 [drain_x xm1b]
drain_band  pair NB 360 [drain_x xm2b]
gate_line   pair INP 140 [gate_x xm1a]
gate_line   pair INM 280 [gate_x xm2a]

drain_band mirror Y 100 [drain_x xm9a]
drain_band mirror X 260 [drain_x xm10b]
gate_line  mirror Y 140 [drain_x xm9a]

foreach d $prow { mos_tie $d even top }
mos_bus  xmpb IB odd 160 0
mos_gate xmpb IB 1 bottom
mos_bus  xmpt TAIL odd 160 1
mos_gate xmpt IB 3 bottom
mos_gate xmo1p X 0 bottom
side_pin xmo1p XB 100
mos_gate xmo2p XB 0 bottom
side_pin xmo2p OUT 100

# one VDD well across the gaps, but not to the pair's TAIL well
foreach {a b} {xmpb xmpt xmo1p xmo2p} {
    well_bridge [fixed_edge $a right] [expr {[fixed_edge $a bottom] - 53}] \
                [fixed_edge $b left]  [expr {[fixed_edge $b bottom] - 53}]
}
well_bridge [group_edge mirror right] [expr {[group_edge mirror bottom] - 36}] \
            [fixed_edge xmo1p left]   [expr {[fixed_edge xmo1p bottom] - 53}]

rect metal1 VDD [fixed_edge xmpb left] [expr {$ptop-23}] [fixed_edge xmo2p right] [expr {$ptop+23}]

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
    VDD metal1 [expr {[fixed_edge xmpb right] + 60}] $ptop \
    VSS metal1 [expr {[group_edge loads right] + 100}] $vss_y]
foreach net {INP INM IB OUT PD} {
    lappend ports $net metal4 [lindex $track($net) 0] [lindex $track($net) 1]
}
label_ports $ports
close_cell $cell $faults
