# =============================================================================
# timing_cap.tcl    timing capacitor layout, one MiM plate
# =============================================================================
# Run from the project root. Every length below is in internal units of 5 nm.

source layout/primitives.tcl

set cell timing_cap
open_cell $cell

# -----------------------------------------------------------------------------
# Capacitor
# -----------------------------------------------------------------------------
# The generator stops at 30 um a side by default, so its limits are raised to
# the 45 um plate. The bottom plate (metal3) carries the larger parasitic to
# the substrate and is the BOT pin, joined to VSS one level up.

place xc sky130_fd_pr__cap_mim_m3_1 0 0 w 45 l 45 wmax 45 lmax 45
writeall force

# top plate: metal4 over the contact, widest group; bottom strap: metal4
# over the via3 column at the right edge
set plates [lsort -command by_x [absolute xc [groups $dev(xc,def) metal4]]]
set top_plate    [lindex $plates 0]
set bottom_strap [lindex $plates end]
if {[llength $plates] != 2} { error "expected two metal4 groups in the capacitor, found [llength $plates]" }

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set top_x [mid_x $top_plate]
set top_y [mid_y $top_plate]
rect metal4 TOP [expr {$top_x-200}] [expr {$top_y-200}] [expr {$top_x+200}] [expr {$top_y+200}]
set bot_x [mid_x $bottom_strap]
set bot_y [mid_y $bottom_strap]
rect metal4 BOT [expr {$bot_x-40}] [expr {$bot_y-200}] [expr {$bot_x+40}] [expr {$bot_y+200}]

set index 1
foreach {name x y} [list TOP $top_x $top_y BOT $bot_x $bot_y] {
    box values $x $y $x $y
    label $name n metal4
    port make $index
    incr index
}

close_cell $cell [routing_conflicts]
