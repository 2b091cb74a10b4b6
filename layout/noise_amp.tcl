# =============================================================================
# noise_amp.tcl    noise amplifier layout from the kit's device generators
# =============================================================================
# Run from the project root. Every length below is in internal units of 5 nm.

source layout/primitives.tcl

set out_dir build/layout
file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir *.mag] { file delete $old }
cd $out_dir

snap internal
drc off
load noise_amp -force


# -----------------------------------------------------------------------------
# Resistors: Rn1 and Rn2 interleaved, R1 and R2 beside them
# -----------------------------------------------------------------------------
# Stripes of the noise array, left to right: dummy, Rn1 half, Rn2 half, Rn2
# half, Rn1 half, dummy. Each noise resistor is two 37.2 um halves in series,
# joined at the bottom, so both pairs share one centre.

set res_top 0

place xrn sky130_fd_pr__res_high_po_0p35 0 0 w 0.35 l 37.2 nx 6 guard 0
place xr1 sky130_fd_pr__res_high_po_0p35 0 0 w 0.35 l 32.915 nx 6 guard 0
place xr2 sky130_fd_pr__res_high_po_1p41 0 0 w 1.41 l 3.75 nx 2 guard 0
place xrz sky130_fd_pr__res_high_po_1p41 0 0 w 1.41 l 3 nx 2 guard 0

# -----------------------------------------------------------------------------
# nfet row: bias, tail, input quad with dummies, output sink
# -----------------------------------------------------------------------------

set nrow_y [expr {$res_top + [u 3.6]}]
set nfet_args {guard 1 botc 0 viagb 100}
set lvt sky130_fd_pr__nfet_01v8_lvt

place xmnd  sky130_fd_pr__nfet_01v8 0 $nrow_y w 4 l 2 nf 1 {*}$nfet_args
place xmnt  sky130_fd_pr__nfet_01v8 [row_after xmnd] $nrow_y w 4 l 2 nf 2 {*}$nfet_args
place xdml  $lvt [row_after xmnt]  $nrow_y w 5 l 1 nf 2 {*}$nfet_args
place xin1a $lvt [row_after xdml]  $nrow_y w 5 l 1 nf 5 {*}$nfet_args
place xin2a $lvt [row_after xin1a] $nrow_y w 5 l 1 nf 5 {*}$nfet_args
place xin2b $lvt [row_after xin2a] $nrow_y w 5 l 1 nf 5 {*}$nfet_args
place xin1b $lvt [row_after xin2b] $nrow_y w 5 l 1 nf 5 {*}$nfet_args
place xdmr  $lvt [row_after xin1b] $nrow_y w 5 l 1 nf 2 {*}$nfet_args
place xmno  sky130_fd_pr__nfet_01v8 [row_after xdmr] $nrow_y w 4 l 2 nf 6 {*}$nfet_args

set nrow [list xmnd xmnt xdml xin1a xin2a xin2b xin1b xdmr xmno]
set ntop [tcl::mathfunc::max {*}[lmap d $nrow {fixed_edge $d top}]]

# -----------------------------------------------------------------------------
# pfet row: bias diodes, mirror, second stage, power-down tie
# -----------------------------------------------------------------------------

set chan_y0  [expr {$ntop + [u 1.2]}]
set tracks   {INP INM NT NB N1 ND OUT NZ IB EN}
set pitch    160
set prow_y   [expr {$chan_y0 + ([llength $tracks] - 1) * $pitch + [u 2.6]}]
set pfet_args {guard 1 topc 0 viagt 100}
set plvt sky130_fd_pr__pfet_01v8_lvt

place xmpb  $plvt 0 $prow_y w 5 l 1 nf 2 {*}$pfet_args
place xmpc  $plvt [row_after xmpb]  $prow_y w 5 l 1 nf 2 {*}$pfet_args
place xmpl2 $plvt [row_after xmpc]  $prow_y w 5 l 2 nf 2 {*}$pfet_args
place xmpl1 $plvt [row_after xmpl2] $prow_y w 5 l 2 nf 2 {*}$pfet_args
place xmpo  $plvt [row_after xmpl1] $prow_y w 5 l 2 nf 12 {*}$pfet_args
place xmpd  sky130_fd_pr__pfet_01v8 [row_after xmpo] $prow_y w 1 l 0.15 nf 1 {*}$pfet_args

# tops level with the tallest pfet
set prow [list xmpb xmpc xmpl2 xmpl1 xmpo xmpd]
set ptop [tcl::mathfunc::max {*}[lmap d $prow {fixed_edge $d top}]]
foreach d $prow {
    set dy [expr {$ptop - [fixed_edge $d top]}]
    if {$dy != 0} { shift $d 0 $dy }
}

# one nwell across the gaps between the pfets
for {set i 1} {$i < [llength $prow]} {incr i} {
    set a [lindex $prow [expr {$i-1}]]
    set b [lindex $prow $i]
    set low [expr {max([fixed_edge $a bottom], [fixed_edge $b bottom]) - 53}]
    box values [fixed_edge $a right] $low [fixed_edge $b left] [expr {$ptop + 53}]
    paint nwell
}

# Miller capacitor beside the second stage
set cc_x [expr {[fixed_edge xmpd right] + [u 2.5]}]
place xcc sky130_fd_pr__cap_mim_m3_1 $cc_x $prow_y w 12 l 12

# -----------------------------------------------------------------------------
# Resistor placement under the nfet row
# -----------------------------------------------------------------------------
# The noise array sits under the left dummy, so that the INP and INM lines
# rise through the dummy's free columns to the channel.

writeall force
foreach d [concat $nrow $prow] { mos_parts $d }
foreach d {xrn xr1 xr2 xrz} { res_parts $d }

proc align_res {name x_stripe index top} {
    set ends $::dev($name,ends)
    set x [mid_x [lindex [lindex $ends $index] 0]]
    set y [lindex [lindex [lindex $ends 0] 0] 3]
    shift $name [expr {$x_stripe - $x}] [expr {$top - $y}]
    res_parts $name
}

set dml_x $dev(xdml,cx)
align_res xrn [expr {$dml_x - 83}] 1 $res_top
set r1_x [expr {[lindex [lindex [lindex $dev(xrn,ends) end] 0] 2] + [u 2.5]}]
align_res xr1 $r1_x 0 $res_top
set r2_x [expr {[lindex [lindex [lindex $dev(xr1,ends) end] 0] 2] + [u 2.5]}]
align_res xr2 $r2_x 0 $res_top
set rz_x [expr {[fixed_edge xmno right] + [u 3.0]}]
align_res xrz $rz_x 0 $ntop

# -----------------------------------------------------------------------------
# Rails
# -----------------------------------------------------------------------------

set vss_y [fixed_edge xmnd bottom]
rect metal1 VSS [fixed_edge xmnd left] [expr {$vss_y-23}] [fixed_edge xmno right] [expr {$vss_y+23}]
set vdd_y $ptop
rect metal1 VDD [fixed_edge xmpb left] [expr {$vdd_y-23}] [fixed_edge xmpd right] [expr {$vdd_y+23}]

# -----------------------------------------------------------------------------
# nfet wiring
# -----------------------------------------------------------------------------

# NB diode
mos_tie  xmnd even bottom
mos_bus  xmnd NB odd 400 0
mos_gate xmnd NB 0 top

# tail
mos_tie  xmnt even bottom
mos_bus  xmnt NT odd 600 1
mos_gate xmnt NB 0 top

# input quad: MNIN1 halves outside, MNIN2 halves inside
foreach {half drain gate} {xin1a N1 INP xin2a ND INM xin2b ND INM xin1b N1 INP} {
    mos_bus  $half NT    even 160 4
    mos_bus  $half $drain odd  820 2
    mos_gate $half $gate 0 top
}

# dummies: every stripe and the gate on VSS
foreach d {xdml xdmr} {
    mos_tie $d all bottom
    set s0 [lindex $dev($d,stripes) 0]
    set s1 [lindex $dev($d,stripes) end]
    set g0 [lindex $dev($d,gates) 0]
    rect metal1 rail [lindex $s0 0] [expr {[lindex $s0 3] - 60}] [lindex $s1 2] [lindex $g0 3]
}

# output sink
mos_tie  xmno even bottom
mos_bus  xmno OUT odd 600 3
mos_gate xmno NB 1 top

# -----------------------------------------------------------------------------
# pfet wiring
# -----------------------------------------------------------------------------

mos_tie  xmpb even top
mos_bus  xmpb IB odd 160 0
mos_gate xmpb IB 1 bottom

mos_tie  xmpc even top
mos_bus  xmpc NB odd 160 1
mos_gate xmpc IB 0 bottom

mos_tie  xmpl2 even top
mos_bus  xmpl2 ND odd 160 0
mos_gate xmpl2 ND 1 bottom

mos_tie  xmpl1 even top
mos_bus  xmpl1 N1 odd 160 0
mos_gate xmpl1 ND 1 bottom

mos_tie  xmpo even top
mos_bus  xmpo OUT odd 160 6
mos_gate xmpo N1 3 bottom

# power-down tie: the drain pin sits right of the stripe, clear of the gate pin
mos_tie  xmpd even top
set s1 [lindex $dev(xmpd,stripes) 1]
set mpd_y [expr {[lindex $s1 1] + 100}]
via1 N1 [mid_x $s1] $mpd_y
rect metal2 N1 [expr {[mid_x $s1]-34}] [expr {$mpd_y-34}] [expr {[mid_x $s1]+200}] [expr {$mpd_y+34}]
via2 N1 [expr {[mid_x $s1]+180}] $mpd_y
pin N1 [expr {[mid_x $s1]+180}] $mpd_y
mos_gate xmpd EN 0 bottom

# -----------------------------------------------------------------------------
# Miller capacitor terminals
# -----------------------------------------------------------------------------
# metal4 top plate (NZ) and bottom-plate strap (OUT) are brought 1.7 um below
# the capacitor's metal3, which other metal3 must clear by 1.34 um.

set cap_y [expr {[fixed_edge xcc bottom] - 340}]
set top_plate    [absolute xcc [list {-1307 -1161 1015 1161}]]
set bottom_strap [absolute xcc [list {1286 -1228 1382 1228}]]
set nz_x  [mid_x [lindex $top_plate 0]]
set out_x [mid_x [lindex $bottom_strap 0]]
rect metal4 NZ  [expr {$nz_x-40}]  [expr {$cap_y-40}] [expr {$nz_x+40}]  [lindex [lindex $top_plate 0] 1]
rect metal4 OUT [expr {$out_x-48}] [expr {$cap_y-40}] [expr {$out_x+48}] [lindex [lindex $bottom_strap 0] 1]
via3 NZ  $nz_x  $cap_y
via3 OUT $out_x $cap_y
pin NZ  $nz_x  $cap_y
pin OUT $out_x $cap_y

# -----------------------------------------------------------------------------
# Resistor wiring
# -----------------------------------------------------------------------------

proc end_pad {name index which} {
    return [lindex [lindex $::dev($name,ends) $index] [expr {$which eq "top" ? 0 : 1}]]
}

# metal1 bridge between two neighbouring ends
proc bridge {name a b which net} {
    set pa [end_pad $name $a $which]
    set pb [end_pad $name $b $which]
    rect metal1 $net [lindex $pa 0] [lindex $pa 1] [lindex $pb 2] [lindex $pa 3]
}

proc res_pin {name index net} {
    set pad [end_pad $name $index top]
    set x [mid_x $pad]
    set y [mid_y $pad]
    stack $net $x $y
    pin $net $x $y
}

# noise array
res_pin xrn 1 INP
res_pin xrn 2 INM
res_pin xrn 3 TAP
res_pin xrn 4 VCM
set a1 [end_pad xrn 1 bottom]
set a2 [end_pad xrn 4 bottom]
via1 MA [mid_x $a1] [mid_y $a1]
via1 MA [mid_x $a2] [mid_y $a2]
rect metal2 MA [expr {[mid_x $a1]-34}] [expr {[mid_y $a1]-34}] [expr {[mid_x $a2]+34}] [expr {[mid_y $a1]+34}]
bridge xrn 2 3 bottom MB

# dummy stripes: both ends on VSS, up to the rail
foreach i {0 5} {
    set top [end_pad xrn $i top]
    set bot [end_pad xrn $i bottom]
    set x [mid_x $top]
    via1 VSS $x [mid_y $top]
    via1 VSS $x [mid_y $bot]
    rect metal2 VSS [expr {$x-34}] [mid_y $bot] [expr {$x+34}] [mid_y $top]
    via2 VSS $x [mid_y $top]
    rect metal3 VSS [expr {$x-40}] [mid_y $top] [expr {$x+40}] $vss_y
    stack VSS $x $vss_y
}

# R1: six segments in series, FB at the left end and TAP at the right
bridge xr1 0 1 bottom R1A
bridge xr1 1 2 top    R1B
bridge xr1 2 3 bottom R1C
bridge xr1 3 4 top    R1D
bridge xr1 4 5 bottom R1E
res_pin xr1 0 FB
res_pin xr1 5 TAP

# R2: two halves, TAP and VCM
bridge xr2 0 1 bottom R2A
res_pin xr2 0 TAP
res_pin xr2 1 VCM

# RZ: two halves, N1 and NZ
bridge xrz 0 1 bottom RZA
res_pin xrz 0 N1
res_pin xrz 1 NZ

# -----------------------------------------------------------------------------
# Channels: metal3 drops to one metal4 track a net
# -----------------------------------------------------------------------------


set y $chan_y0
foreach net $tracks {
    route $net $y
    incr y $pitch
}
set y [expr {$res_top + [u 1.0]}]
foreach net {VCM TAP FB} {
    route $net $y
    incr y $pitch
}

# -----------------------------------------------------------------------------
set faults [routing_conflicts]

# -----------------------------------------------------------------------------
# Ports, in the schematic's order
# -----------------------------------------------------------------------------


set ports [list \
    VDD metal1 [expr {[fixed_edge xmpb left] + 100}] $vdd_y \
    VSS metal1 [expr {[fixed_edge xmnd left] + 100}] $vss_y \
    VCM metal4 [lindex $track(VCM) 0] [lindex $track(VCM) 1] \
    IB  metal4 [lindex $track(IB) 0]  [lindex $track(IB) 1] \
    OUT metal4 [lindex $track(OUT) 0] [lindex $track(OUT) 1] \
    FB  metal4 [lindex $track(FB) 0]  [lindex $track(FB) 1] \
    EN  metal4 [lindex $track(EN) 0]  [lindex $track(EN) 1]]
set index 1
foreach {name layer x y} $ports {
    port_label $name $index $layer $x $y
    incr index
}

select top cell
puts "noise_amp: [box values] internal units, $faults routing conflicts"
writeall force
gds write noise_amp
if {$faults > 0} { exit 1 }
quit -noprompt
