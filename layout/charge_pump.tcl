# =============================================================================
# charge_pump.tcl    charge pump layout, interdigitated mirrors
# =============================================================================
# Run from the project root. Every length below is in internal units of 5 nm.

source layout/primitives.tcl

set cell charge_pump
open_cell $cell

# -----------------------------------------------------------------------------
# Mirror groups: one generated device a group, wired finger by finger
# -----------------------------------------------------------------------------
# Each mirror is one generated device of two rows (m 2) inside one guard ring,
# and its fingers are given to the mirror's transistors by the wiring below.
# Two fingers that share a drain stripe belong to one transistor, so each
# transistor is two 1 um pairs, one in each row, mirrored about the centre.
# The end fingers are dummies with every terminal on the rail.
#
#   pfet rows (L = 18):  top     dummy MPU MPU MPD MPD MPR MPR dummy
#                        bottom  dummy MPR MPR MPD MPD MPU MPU dummy
#   nfet rows (L = 18):  top     dummy MNS MNS MND MND dummy
#                        bottom  dummy MND MND MNS MNS dummy

set pfet_rows {
    {VDD VDD NDN VDD IIN VDD UPS VDD VDD}
    {VDD VDD UPS VDD IIN VDD NDN VDD VDD}
}
set nfet_rows {
    {VSS VSS NDN VSS DNS VSS VSS}
    {VSS VSS DNS VSS NDN VSS VSS}
}

# stripe nets are listed bottom row first
place xpm sky130_fd_pr__pfet_01v8 0 0 w 1 l 18 nf 8 m 2 guard 1 topc 0 botc 1 viagt 100
place xnm sky130_fd_pr__nfet_01v8 0 0 w 1 l 18 nf 6 m 2 guard 1 topc 1 botc 0 viagb 100

# -----------------------------------------------------------------------------
# Switches, inverters and preset gate
# -----------------------------------------------------------------------------

set pfet_args {guard 1 topc 0 botc 1 viagt 100}
set nfet_args {guard 1 topc 1 botc 0 viagb 100}

set small_pfets {
    xmsu  {w 1.2 l 0.6}  {UPS OUT}   SLOW
    xmsud {w 1.2 l 0.6}  {UPS VSS}   SLOWB
    xmisp {w 1.2 l 0.15} {VDD SLOWB} SLOW
    xmipp {w 1.2 l 0.15} {VDD PREB}  PRE
    xmtp  {w 1.2 l 0.6}  {VREF OUT}  PREB
}
set small_nfets {
    xmsn  {w 1.2 l 0.6}  {DNS OUT}   SLOW
    xmsnd {w 1.2 l 0.6}  {DNS VDD}   SLOWB
    xmisn {w 0.5 l 0.15} {VSS SLOWB} SLOW
    xmipn {w 0.5 l 0.15} {VSS PREB}  PRE
    xmtn  {w 1.2 l 0.6}  {VREF OUT}  PRE
}

# Small devices stand 2.5 um apart, so the stubs that leave each stripe
# sideways keep clear of the neighbour's.
proc place_small {list device args first} {
    set prev $first
    foreach {name size nets gate} $list {
        place $name $device [expr {[fixed_edge $prev right] + 500}] 0 {*}$size nf 1 {*}$args
        set prev $name
    }
}
place_small $small_pfets sky130_fd_pr__pfet_01v8 $pfet_args xpm
place_small $small_nfets sky130_fd_pr__nfet_01v8 $nfet_args xnm

set pfets xpm
foreach {name size nets gate} $small_pfets { lappend pfets $name }
set nfets xnm
foreach {name size nets gate} $small_nfets { lappend nfets $name }

# The nfet row moves by half a finger, so that its stubs never share a
# column with the pfet group's.
foreach d $nfets { shift $d 1000 0 }
set ntop [tcl::mathfunc::max {*}[lmap d $nfets {fixed_edge $d top}]]

# -----------------------------------------------------------------------------
# Channel between the rows, pfet row above it
# -----------------------------------------------------------------------------

set tracks {UPS IIN NDN DNS OUT SLOW SLOWB PRE PREB VREF VSS VDD}
set pitch  160
set chan_y0 [expr {$ntop + 300}]
set pin_n   [expr {$ntop + 100}]
set pbottom [expr {$chan_y0 + ([llength $tracks] - 1) * $pitch + 300}]
set pin_p   [expr {$pbottom - 100}]

foreach d $pfets {
    shift $d 0 [expr {$pbottom - [fixed_edge $d bottom]}]
}
set ptop [tcl::mathfunc::max {*}[lmap d $pfets {fixed_edge $d top}]]
foreach d $pfets {
    set dy [expr {$ptop - [fixed_edge $d top]}]
    if {$dy != 0} { shift $d 0 $dy }
}

# one nwell across the gaps between the pfets
for {set i 1} {$i < [llength $pfets]} {incr i} {
    set a [lindex $pfets [expr {$i-1}]]
    set b [lindex $pfets $i]
    set low [expr {max([fixed_edge $a bottom], [fixed_edge $b bottom]) - 53}]
    box values [fixed_edge $a right] $low [fixed_edge $b left] [expr {$ptop + 53}]
    paint nwell
}

writeall force
foreach d [concat $pfets $nfets] { mos_parts $d 60 }

# -----------------------------------------------------------------------------
# Rails
# -----------------------------------------------------------------------------

set left  [expr {min([fixed_edge xpm left], [fixed_edge xnm left]) - 800}]
set vss_y [fixed_edge xnm bottom]
set vdd_y $ptop
set right_n [fixed_edge [lindex $nfets end] right]
set right_p [fixed_edge [lindex $pfets end] right]
rect metal1 VSS $left [expr {$vss_y-23}] $right_n [expr {$vss_y+23}]
rect metal1 VDD $left [expr {$vdd_y-23}] $right_p [expr {$vdd_y+23}]

# rails down and up to the channel at the left edge
stack VSS [expr {$left + 100}] $vss_y
pin   VSS [expr {$left + 100}] $vss_y
stack VDD [expr {$left + 300}] $vdd_y
pin   VDD [expr {$left + 300}] $vdd_y

# -----------------------------------------------------------------------------
# Mirror group wiring
# -----------------------------------------------------------------------------

# stripes and gate pads of a two-row device, split by row, bottom row first
proc rows_of {name} {
    set rows {}
    foreach kind {stripes gates} {
        set ys [lsort -integer -unique [lmap r $::dev($name,$kind) {mid_y $r}]]
        if {[llength $ys] != 2} { error "$name: $kind lie at [llength $ys] heights, expected 2" }
        set part0 {}
        set part1 {}
        foreach r $::dev($name,$kind) {
            if {[mid_y $r] == [lindex $ys 0]} { lappend part0 $r } else { lappend part1 $r }
        }
        set ::dev($name,$kind,0) $part0
        set ::dev($name,$kind,1) $part1
    }
}

# $free is the row whose stripes reach the rail ring in metal1, $side is
# where the channel lies (top or bottom), $rail the group's rail net
proc wire_group {name rows rail gate_net free side pin_y} {
    rows_of $name
    set near [expr {1 - $free}]
    foreach row {0 1} {
        set stripes $::dev($name,stripes,$row)
        set nets [lindex $rows $row]
        if {[llength $stripes] != [llength $nets]} {
            error "$name row $row has [llength $stripes] stripes, expected [llength $nets]"
        }
        for {set k 0} {$k < [llength $nets]} {incr k} {
            set net [lindex $nets $k]
            lassign [lindex $stripes $k] x1 y1 x2 y2
            set x [mid_x [lindex $stripes $k]]
            if {$net eq $rail && $row == $free} {
                if {$side eq "top"} {
                    rect metal1 rail $x1 [fixed_edge $name bottom] $x2 $y1
                } else {
                    rect metal1 rail $x1 $y2 $x2 [fixed_edge $name top]
                }
            } elseif {$net eq $rail} {
                set other [lindex $::dev($name,stripes,$free) $k]
                set ya [mid_y [lindex $stripes $k]]
                set yb [mid_y $other]
                via1 $rail $x $ya
                via1 $rail $x $yb
                rect metal2 $rail [expr {$x-34}] [expr {min($ya,$yb)}] [expr {$x+34}] [expr {max($ya,$yb)}]
            } else {
                set y [mid_y [lindex $stripes $k]]
                via1 $net $x $y
                set sx [expr {$row == $near ? $x : $x + 300}]
                rect metal2 $net [expr {$x-34}] [expr {$y-34}] [expr {$sx+34}] [expr {$y+34}]
                rect metal2 $net [expr {$sx-34}] [expr {min($y,$pin_y)}] [expr {$sx+34}] [expr {max($y,$pin_y)}]
                via2 $net $sx $pin_y
                pin $net $sx $pin_y
            }
        }

        # gates: a bar over the inner pads, the end pads tied to the rail
        set pads $::dev($name,gates,$row)
        set first [lindex $pads 1]
        set last  [lindex $pads end-1]
        rect metal1 $gate_net [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $first 3]
        set gx [mid_x [lindex $pads [expr {$row == $near ? 1 : 2}]]]
        set gy [mid_y $first]
        via1 $gate_net $gx $gy
        rect metal2 $gate_net [expr {$gx-34}] [expr {min($gy,$pin_y)}] [expr {$gx+34}] [expr {max($gy,$pin_y)}]
        via2 $gate_net $gx $pin_y
        pin $gate_net $gx $pin_y
        foreach {pad stripe} [list [lindex $pads 0] [lindex $stripes 0] [lindex $pads end] [lindex $stripes end]] {
            lassign $pad px1 py1 px2 py2
            lassign $stripe sx1 sy1 sx2 sy2
            rect metal1 rail [expr {min($px1,$sx1)}] $py1 [expr {max($px2,$sx2)}] $py2
            if {$py1 < $sy1} {
                rect metal1 rail $sx1 $py1 $sx2 [expr {$sy1 + 60}]
            } else {
                rect metal1 rail $sx1 [expr {$sy2 - 60}] $sx2 $py2
            }
        }
    }
}

wire_group xpm $pfet_rows VDD IIN 1 bottom $pin_p
wire_group xnm $nfet_rows VSS NDN 0 top $pin_n

# -----------------------------------------------------------------------------
# Small device wiring
# -----------------------------------------------------------------------------

# a stripe on its device's ring, or a sideways metal2 stub to a channel pin
proc wire_small {name nets gate side pin_y rail} {
    set gate_side [expr {$side eq "top" ? "top" : "bottom"}]
    mos_gate $name $gate 0 $gate_side
    foreach k {0 1} {
        set net [lindex $nets $k]
        set stripe [lindex $::dev($name,stripes) $k]
        if {$net eq $rail} {
            lassign $stripe x1 y1 x2 y2
            if {$side eq "top"} {
                rect metal1 rail $x1 [fixed_edge $name bottom] $x2 $y1
            } else {
                rect metal1 rail $x1 $y2 $x2 [fixed_edge $name top]
            }
            continue
        }
        set x [mid_x $stripe]
        set y [mid_y $stripe]
        set sx [expr {$k == 0 ? $x - 250 : $x + 250}]
        via1 $net $x $y
        rect metal2 $net [expr {min($x,$sx)-34}] [expr {$y-34}] [expr {max($x,$sx)+34}] [expr {$y+34}]
        rect metal2 $net [expr {$sx-34}] [expr {min($y,$pin_y)}] [expr {$sx+34}] [expr {max($y,$pin_y)}]
        via2 $net $sx $pin_y
        pin $net $sx $pin_y
    }
}

foreach {name size nets gate} $small_pfets {
    wire_small $name $nets $gate bottom $pin_p VDD
}
foreach {name size nets gate} $small_nfets {
    wire_small $name $nets $gate top $pin_n VSS
}

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

set y $chan_y0
foreach net $tracks {
    route $net $y
    incr y $pitch
}

# -----------------------------------------------------------------------------
# Ports, in the schematic's order
# -----------------------------------------------------------------------------

set faults [routing_conflicts]

set ports [list \
    VDD  metal1 [expr {$left + 600}] $vdd_y \
    VSS  metal1 [expr {$left + 600}] $vss_y \
    IIN  metal4 [lindex $track(IIN) 0]  [lindex $track(IIN) 1] \
    SLOW metal4 [lindex $track(SLOW) 0] [lindex $track(SLOW) 1] \
    PRE  metal4 [lindex $track(PRE) 0]  [lindex $track(PRE) 1] \
    VREF metal4 [lindex $track(VREF) 0] [lindex $track(VREF) 1] \
    OUT  metal4 [lindex $track(OUT) 0]  [lindex $track(OUT) 1]]
label_ports $ports
close_cell $cell $faults
