# =============================================================================
# primitives.tcl    drawing primitives shared by the cell layout scripts
# =============================================================================
# Sourced by each layout/CELL.tcl before it draws. Every length is in internal
# units of 5 nm (magscale 1 2). The procedures paint metal, place the kit's own
# devices through magic::gencell, read a device's terminals back from its
# generated subcell, and check the spacing of the metal that a script routes.
# They hold no cell's placement or wiring.

proc u {um} { return [expr {int(round($um * 200.0))}] }

# -----------------------------------------------------------------------------
# Drawing and the record of routed metal
# -----------------------------------------------------------------------------

set shapes {}

proc rect {layer net x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values $x1 $y1 $x2 $y2
    paint $layer
    lappend ::shapes [list $layer $net $x1 $y1 $x2 $y2]
}

proc via1 {net x y} {
    rect metal1 $net [expr {$x-34}] [expr {$y-34}] [expr {$x+34}] [expr {$y+34}]
    rect metal2 $net [expr {$x-34}] [expr {$y-34}] [expr {$x+34}] [expr {$y+34}]
    box values [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    paint via1
}

proc via2 {net x y} {
    rect metal2 $net [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    rect metal3 $net [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    box values [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    paint via2
}

proc via3 {net x y} {
    rect metal3 $net [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    rect metal4 $net [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    box values [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
    paint via3
}

# metal1 up to metal3 at one point
proc stack {net x y} {
    via1 $net $x $y
    via2 $net $x $y
}

# -----------------------------------------------------------------------------
# Device placement and terminal geometry
# -----------------------------------------------------------------------------
# gencell puts a device's fixed box (or, for a resistor, its whole box) at the
# lower left of the cursor box. Terminals are read back from the generated
# subcell, so the script follows the generator rather than copying its sizes.

proc place {name device x y args} {
    box values $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    if {[catch {cellname property $def FIXED_BBOX} fixed] || $fixed eq ""} {
        set cx [expr {($bx1 + $bx2) / 2}]
        set cy [expr {($by1 + $by2) / 2}]
        set fixed [list [expr {$bx1-$cx}] [expr {$by1-$cy}] [expr {$bx2-$cx}] [expr {$by2-$cy}]]
    } else {
        set cx [expr {$x - [lindex $fixed 0]}]
        set cy [expr {$y - [lindex $fixed 1]}]
    }
    select clear
    set ::dev($name,def)   $def
    set ::dev($name,cx)    $cx
    set ::dev($name,cy)    $cy
    set ::dev($name,fixed) $fixed
}

# move a placed device by dx dy
proc shift {name dx dy} {
    select cell $name
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    set ::dev($name,cx) [expr {$::dev($name,cx) + $dx}]
    set ::dev($name,cy) [expr {$::dev($name,cy) + $dy}]
}

proc fixed_edge {name side} {
    lassign $::dev($name,fixed) x1 y1 x2 y2
    switch $side {
        left   { return [expr {$::dev($name,cx) + $x1}] }
        right  { return [expr {$::dev($name,cx) + $x2}] }
        bottom { return [expr {$::dev($name,cy) + $y1}] }
        top    { return [expr {$::dev($name,cy) + $y2}] }
    }
}

# bounding boxes of the touching groups of one layer in a subcell file, in
# internal units; Magic writes a subcell whose shapes all lie on the 10 nm
# grid without its magscale line, in 10 nm units, so such a file is doubled
proc groups {def layer} {
    set rects {}
    set in 0
    set scale 2
    set file [open $def.mag]
    while {[gets $file line] >= 0} {
        if {$line eq "magscale 1 2"} {
            set scale 1
        } elseif {[string match "<< * >>" $line]} {
            set in [expr {$line eq "<< $layer >>"}]
        } elseif {$in && [lindex $line 0] eq "rect"} {
            lappend rects [lrange $line 1 4]
        }
    }
    close $file
    set merged 1
    while {$merged} {
        set merged 0
        set result {}
        foreach r $rects {
            set joined 0
            for {set i 0} {$i < [llength $result]} {incr i} {
                lassign [lindex $result $i] a1 b1 a2 b2
                lassign $r x1 y1 x2 y2
                if {$x1 <= $a2 && $x2 >= $a1 && $y1 <= $b2 && $y2 >= $b1} {
                    lset result $i [list [expr {min($a1,$x1)}] [expr {min($b1,$y1)}] \
                                        [expr {max($a2,$x2)}] [expr {max($b2,$y2)}]]
                    set joined 1
                    set merged 1
                    break
                }
            }
            if {!$joined} { lappend result $r }
        }
        set rects $result
    }
    return [lmap r $rects {lmap v $r {expr {$v * $scale}}}]
}

# absolute copy of a group list
proc absolute {name rects} {
    set result {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        lappend result [list [expr {$x1 + $::dev($name,cx)}] [expr {$y1 + $::dev($name,cy)}] \
                             [expr {$x2 + $::dev($name,cx)}] [expr {$y2 + $::dev($name,cy)}]]
    }
    return $result
}

proc by_x {a b} { return [expr {[lindex $a 0] - [lindex $b 0]}] }

# source and drain stripes, gate pads and guard metal of a MOS, absolute;
# a stripe is metal1 taller than $stripe_min
proc mos_parts {name {stripe_min 150}} {
    lassign $::dev($name,fixed) fx1 fy1 fx2 fy2
    set width [expr {$fx2 - $fx1}]
    set stripes {}
    set gates {}
    set ring {}
    foreach g [absolute $name [groups $::dev($name,def) metal1]] {
        lassign $g x1 y1 x2 y2
        if {$x2 - $x1 > 0.7 * $width} {
            lappend ring $g
        } elseif {$y2 - $y1 > $stripe_min} {
            lappend stripes $g
        } else {
            lappend gates $g
        }
    }
    set ::dev($name,stripes) [lsort -command by_x $stripes]
    set ::dev($name,gates)   [lsort -command by_x $gates]
    set ::dev($name,ring)    $ring
}

# resistor end pads, absolute, as {top bottom} for each stripe left to right
proc res_parts {name} {
    set pads [lsort -command by_x [absolute $name [groups $::dev($name,def) metal1]]]
    set ends {}
    for {set i 0} {$i < [llength $pads]} {incr i 2} {
        set a [lindex $pads $i]
        set b [lindex $pads [expr {$i+1}]]
        if {[lindex $a 1] > [lindex $b 1]} { lappend ends [list $a $b] } else { lappend ends [list $b $a] }
    }
    set ::dev($name,ends) $ends
}

proc mid_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2}] }
proc mid_y {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2}] }

# -----------------------------------------------------------------------------
# Pins: points on metal3 that the channel router joins
# -----------------------------------------------------------------------------

set pins {}
proc pin {net x y} { lappend ::pins [list $net $x $y] }

# gate bar over every pad, a metal1 tab through the guard ring, and the pin
# at finger $finger beyond the ring
proc mos_gate {name net finger side} {
    set gates $::dev($name,gates)
    set first [lindex $gates 0]
    set last  [lindex $gates end]
    rect metal1 $net [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $first 3]
    set pad [lindex $gates $finger]
    set x [mid_x $pad]
    if {$side eq "top"} {
        set y [expr {[fixed_edge $name top] + 100}]
        rect metal1 $net [expr {$x-30}] [lindex $pad 1] [expr {$x+30}] $y
    } else {
        set y [expr {[fixed_edge $name bottom] - 100}]
        rect metal1 $net [expr {$x-30}] $y [expr {$x+30}] [lindex $pad 3]
    }
    stack $net $x $y
    pin $net $x $y
}

# metal2 bus across the stripes $which (even or odd) at height $band above
# the stripes' lower end, with a pin at finger $finger
proc mos_bus {name net which band finger} {
    set stripes $::dev($name,stripes)
    set y [expr {[lindex [lindex $stripes 0] 1] + $band}]
    set xs {}
    for {set k [expr {$which eq "even" ? 0 : 1}]} {$k < [llength $stripes]} {incr k 2} {
        set x [mid_x [lindex $stripes $k]]
        via1 $net $x $y
        lappend xs $x
    }
    set pad [lindex $::dev($name,gates) $finger]
    set px [mid_x $pad]
    lappend xs $px
    rect metal2 $net [expr {[tcl::mathfunc::min {*}$xs]-34}] [expr {$y-34}] \
                     [expr {[tcl::mathfunc::max {*}$xs]+34}] [expr {$y+34}]
    via2 $net $px $y
    pin $net $px $y
}

# stripes $which joined in metal1 to the guard ring's metal on $side
proc mos_tie {name which side} {
    set stripes $::dev($name,stripes)
    set start [expr {$which eq "odd" ? 1 : 0}]
    set step  [expr {$which eq "all" ? 1 : 2}]
    for {set k $start} {$k < [llength $stripes]} {incr k $step} {
        lassign [lindex $stripes $k] x1 y1 x2 y2
        if {$side eq "top"} {
            rect metal1 rail $x1 $y2 $x2 [fixed_edge $name top]
        } else {
            rect metal1 rail $x1 [fixed_edge $name bottom] $x2 $y1
        }
    }
}

# Neighbours in a row leave 0.6 um between their fixed boxes, because guard
# rings that overlap put their contacts too close where the devices differ.
proc row_after {prev} { return [expr {[fixed_edge $prev right] + 120}] }

# -----------------------------------------------------------------------------
# Channels: metal3 drops to one metal4 track a net
# -----------------------------------------------------------------------------

proc route {net y} {
    set xs {}
    foreach p $::pins {
        lassign $p n x py
        if {$n ne $net} continue
        rect metal3 $net [expr {$x-40}] [expr {min($py,$y)-40}] [expr {$x+40}] [expr {max($py,$y)+40}]
        via3 $net $x $y
        lappend xs $x
    }
    if {[llength $xs] == 0} { error "net $net has no pins" }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$x2 - $x1 < 400} { set x2 [expr {$x1 + 400}] }
    rect metal4 $net [expr {$x1-40}] [expr {$y-40}] [expr {$x2+40}] [expr {$y+40}]
    set ::track($net) [list $x1 $y $x2]
}

# -----------------------------------------------------------------------------
# Check of the routed metal: different nets must keep their spacing
# -----------------------------------------------------------------------------

# count of routed shapes of different nets closer than the layer spacing
# (metal1 is left to the DRC decks, since device metal is not recorded)
proc routing_conflicts {} {
    set spacing [dict create metal2 28 metal3 60 metal4 60]
    set faults 0
    set count [llength $::shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::shapes $i] la na ax1 ay1 ax2 ay2
        if {![dict exists $spacing $la]} continue
        set s [dict get $spacing $la]
        for {set j [expr {$i+1}]} {$j < $count} {incr j} {
            lassign [lindex $::shapes $j] lb nb bx1 by1 bx2 by2
            if {$lb ne $la || $nb eq $na} continue
            if {$ax1 < $bx2 + $s && $bx1 < $ax2 + $s && $ay1 < $by2 + $s && $by1 < $ay2 + $s} {
                puts "routing conflict: $la $na ($ax1 $ay1 $ax2 $ay2) and $nb ($bx1 $by1 $bx2 $by2)"
                incr faults
            }
        }
    }
    return $faults
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

# a metal4 port sits on a stub left of its track, clear of the vias
proc port_label {name index layer x y} {
    if {$layer eq "metal4"} {
        rect metal4 $name [expr {$x-400}] [expr {$y-40}] $x [expr {$y+40}]
        set x [expr {$x-300}]
    }
    box values $x $y $x $y
    label $name n $layer
    port make $index
}

# -----------------------------------------------------------------------------
# Cell frame of the loop's scripts
# -----------------------------------------------------------------------------

# a fresh folder for the cell and its generated subcells, and the cell loaded
proc open_cell {cell} {
    set dir build/layout/$cell
    file delete -force $dir
    file mkdir $dir
    cd $dir
    snap internal
    drc off
    load $cell -force
}

# ports from a list of name, layer, x and y, numbered in the list's order
proc label_ports {ports} {
    set index 1
    foreach {name layer x y} $ports {
        port_label $name $index $layer $x $y
        incr index
    }
}

# the cell and its subcells saved, its GDS beside the folder, and the
# routing check's count reported for make
proc close_cell {cell faults} {
    select top cell
    puts "$cell: [box values] internal units, $faults routing conflicts"
    writeall force
    gds write $cell
    file rename -force $cell.gds ../$cell.gds
    if {$faults > 0} { exit 1 }
    quit -noprompt
}
