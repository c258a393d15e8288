# vq_slice layout: the seven leaf cells placed and wired

# The slice is 50 um tall with VSS on Metal3 along both edges and VDD along
# the middle, so that slices abut with no flip. The bottom row stands on the
# VSS edge and the top row is mirrored onto the other one. The ladder
# segments sit side by side with FAR on the top edge and TAP on the bottom,
# so that one slice's TAP meets the next one's FAR. Column lines run on
# Metal4 from edge to edge; slice wires run on Metal3 across and Metal4 down.

set cell vq_slice
set width 157.0
set height 50.0

# Placement: lower-left corner of each cell, mirrored cells marked
set place(XLU)   {vq_ladder      0.0 13.5 0}
set place(XLD)   {vq_ladder     14.0 13.5 0}
set place(XSM)   {vq_subtractor 41.0  0.0 0}
set place(XSP)   {vq_subtractor 41.0 26.5 1}
set place(XPRE)  {vq_preamp     91.0  0.0 0}
set place(XTRIM) {vq_trimdac    91.0 34.0 1}
set place(XLAT)  {vq_latch     106.0  0.0 0}
set place(XC2C)  {vq_c2c       136.25 4.96 0}
set place(XCLK)  {vq_clklocal  123.0 41.03 1}

# Column lines on Metal4. Every refresh phase line has a static line on
# each side, so that no two lines that swing at the same edge are
# neighbours: the bias line between a true and its complement line sees two
# opposite kicks that cancel, and CLKC, held at VSS in the column, parts PH1
# from PH2. The gaps beside the phase lines are 1 um instead of 0.5 um, and
# the static lines, which carry no switching current, are 0.3 um wide.
set column(VINP) 27.0
set column(VINM) 27.9
set column(PH1T) 29.425
set column(VBN)  30.775
set column(PH1C) 32.125
set column(CLKC) 33.475
set column(PH2T) 34.825
set column(VBPA) 36.175
set column(PH2C) 37.525
set column(VCMX) 39.05
set column(VBL)  39.9
set column(VBT)  40.7
set column(CLKT) 122.0
foreach net {VBN CLKC VBPA VBL VBT} { set column_half($net) 0.15 }

# Pad centres of the leaf cells, from their scripts' headers
set pads(vq_ladder)     {FAR {12.0 22.6} TAP {12.0 0.4} VSS {2.5 0.4}}
set pads(vq_subtractor) {VIN {0.4 11.15} TAP {0.4 12.2} VCMX {0.4 13.25} X {47.6 8.0}
                         PH1 {2.63 2.58} PH1B {1.33 19.62} PH2 {7.525 2.58} PH2B {5.29 18.92}
                         VDD {0.4 23.1} VSS {0.4 0.4}}
set pads(vq_preamp)     {INP {0.8 7.72} INM {0.8 4.7} OUTP {12.2 8.6} OUTM {12.2 9.8}
                         VBN {0.8 3.425} VBPA {6.5 13.0} EQB {0.8 12.5} VDD {0.8 14.1} VSS {0.8 0.4}}
set pads(vq_trimdac)    {T0 {2.33 15.6} T1 {6.53 15.6} T2 {10.73 15.6} T3 {14.93 15.6}
                         OUTP {29.2 8.5} OUTM {29.2 9.6} VBT {0.8 3.24} VDD {29.2 15.6} VSS {29.2 0.4}}
set pads(vq_latch)      {INP {0.6 8.315} INM {1.7 7.375} LCK {22.025 6.09} LCKB {0.6 6.49}
                         RSTB {18.665 14.19} VBL {0.6 3.6} OUTP {29.5 11.45} OUTM {29.5 9.65}
                         VDD {29.0 19.66} VSS {29.0 0.4}}
set pads(vq_c2c)        {INP {2.21 6.49} INM {1.1 4.69} CLKT {0.3 2.16} D {18.04 5.87}
                         VDD {17.54 10.84} VSS {17.54 0.4}}
set pads(vq_clklocal)   {CLKT {0.5 4.43} LCKB {9.94 4.91} RSTB {9.94 7.29} VDD {9.39 8.57}
                         VSS {9.39 0.4}}
set heights(vq_ladder) 23.0
set heights(vq_subtractor) 23.5
set heights(vq_preamp) 14.5
set heights(vq_trimdac) 16.0
set heights(vq_latch) 20.06
set heights(vq_c2c) 11.24
set heights(vq_clklocal) 8.97

# The leaf cells come in as the GDS that their own scripts wrote and
# checked, read-only, so that the kit's devices are not generated again
cd build/layout
foreach old [glob -nocomplain $cell.mag] { file delete -force $old }
gds readonly true
gds flatglob {}
foreach master [lsort -unique [lmap instance [array names place] {lindex $place($instance) 0}]] {
    if {![file exists $master.gds]} { error "missing build/layout/$master.gds" }
    gds read $master.gds
}
load $cell
select top cell
units microns
snap internal
drc off

# Drawing helpers
source ../../layout/draw.tcl

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.1
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.1
}

# A short run between two via squares is drawn at their full height, to
# leave no notch between them
proc hwire {layer y x1 x2 {half 0.15}} {
    if {abs($x2 - $x1) < 1.0} { set half 0.2 }
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
}

# Pad of an instance in slice coordinates
proc pad {instance name} {
    lassign $::place($instance) master x0 y0 mirrored
    lassign [dict get $::pads($master) $name] x y
    if {$mirrored} { set y [expr {$::heights($master) - $y}] }
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

# Metal3 from a pad across to x, then Metal4 to y, then Metal3 to a pad:
# route {x1 y1} xturn {x2 y2}; a pad end gets a via down to its Metal2
proc route {from xturn to} {
    lassign $from x1 y1
    lassign $to x2 y2
    via2 $x1 $y1
    via2 $x2 $y2
    if {abs($y1 - $y2) < 0.001} {
        hwire metal3 $y1 $x1 $x2
        return
    }
    hwire metal3 $y1 $x1 $xturn
    via3 $xturn $y1
    vwire metal4 $xturn $y1 $y2
    via3 $xturn $y2
    hwire metal3 $y2 $xturn $x2
}

# Column line tap: Metal3 from the column line to a pad
proc tap {net to} {
    lassign $to x y
    via3 $::column($net) $y
    via2 $x $y
    hwire metal3 $y $::column($net) $x
}

# Supply pad to a Metal3 rail through a Metal4 strap
proc strap {from y_rail} {
    lassign $from x y
    via2 $x $y
    via3 $x $y
    vwire metal4 $x $y $y_rail 0.3
    via3 $x $y_rail
}

proc port_label {name layer x y order} {
    box [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make $order
    select clear
}

# Cells
foreach instance [lsort [array names place]] {
    lassign $place($instance) master x0 y0 mirrored
    box $x0 $y0 $x0 $y0
    getcell $master
    identify $instance
    if {$mirrored} { upsidedown }
    select clear
}
select top cell

# Rails on Metal3
set rail_vss_bottom 0.6
set rail_vss_top 49.4
set rail_vdd 25.0
rect metal3 0 0 $width 1.2
rect metal3 0 48.8 $width $height
rect metal3 0 24.4 $width 25.6

# Column lines
foreach net [array names column] {
    set half 0.2
    if {[info exists column_half($net)]} { set half $column_half($net) }
    rect metal4 [expr {$column($net) - $half}] 0 [expr {$column($net) + $half}] $height
}

# Ladder segments: TAP down to the bottom edge, FAR up to the top edge
foreach {instance far tap} {XLU UPREV UTAP XLD DPREV DTAP} {
    lassign [pad $instance FAR] x y_far
    lassign [pad $instance TAP] x y_tap
    rect metal2 [expr {$x - 0.4}] $y_far [expr {$x + 0.4}] $height
    rect metal2 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] $y_tap
}
route [pad XLU TAP] 13.3 [pad XSP TAP]
lassign [pad XLD TAP] x_dtap y
lassign [pad XSM TAP] x y_dtap
via2 $x_dtap $y_dtap
route [list $x_dtap $y_dtap] 0 [pad XSM TAP]

# Inputs, VCMX and refresh phases
tap VINP [pad XSP VIN]
tap VINM [pad XSM VIN]
tap VCMX [pad XSP VCMX]
tap VCMX [pad XSM VCMX]
tap PH1T [pad XSM PH1]
tap PH1T [pad XSP PH1]
tap PH1C [pad XSM PH1B]
tap PH1C [pad XSP PH1B]
tap PH2C [pad XSM PH2B]
tap PH2C [pad XSP PH2B]

# PH2 shares its pad row with PH1, so it comes in on its own track and drops
foreach {instance y_track} {XSM 3.6 XSP 46.4} {
    lassign [pad $instance PH2] x y
    via3 $column(PH2T) $y_track
    hwire metal3 $y_track $column(PH2T) $x
    via3 $x $y_track
    vwire metal4 $x $y_track $y
    via3 $x $y
    via2 $x $y
}

# X to the preamplifier; the subtractor's own X stack sits 0.54 um inside
lassign [pad XSP X] x_xp y_xp
lassign [pad XSM X] x_xm y_xm
route [pad XSP X] 90.2 [pad XPRE INP]
route [pad XSM X] 89.4 [pad XPRE INM]
hwire metal3 $y_xp [expr {$x_xp - 0.54}] $x_xp
hwire metal3 $y_xm [expr {$x_xm - 0.54}] $x_xm

# Preamplifier outputs to the latch and the trim DAC. OUTM passes under
# OUTP's pad on Metal4 and comes back up below it. The trim DAC's OUTP
# leaves upward and comes down 4.3 um left of OUTM's riser, over the
# preamplifier, because side by side the two risers and their Metal3 runs
# put about 5 fF between the outputs, which counts twice in the
# differential time constant.
set pp [pad XPRE OUTP]
set pm [pad XPRE OUTM]
lassign $pp x_pp y_pp
lassign [pad XLAT INP] x_lip y_lip
via2 $x_pp $y_pp
via2 $x_lip $y_lip
hwire metal3 $y_pp $x_pp 104.4
rect metal3 104.2 [expr {min($y_pp, $y_lip) - 0.15}] 104.6 [expr {max($y_pp, $y_lip) + 0.15}]
hwire metal3 $y_lip 104.4 $x_lip
lassign [pad XTRIM OUTP] x_tp y_tp
set y_tp_run [expr {$y_tp + 2.5}]
set x_pp_riser 101.0
via2 $x_tp $y_tp
via3 $x_tp $y_tp
vwire metal4 $x_tp $y_tp $y_tp_run
via3 $x_tp $y_tp_run
hwire metal3 $y_tp_run $x_tp $x_pp_riser
via3 $x_pp_riser $y_tp_run
vwire metal4 $x_pp_riser $y_tp_run [lindex $pp 1]
via3 $x_pp_riser [lindex $pp 1]
hwire metal3 [lindex $pp 1] $x_pp_riser [lindex $pp 0]
lassign $pm x_pm y_pm
via2 $x_pm $y_pm
via3 $x_pm $y_pm
vwire metal4 $x_pm $y_pm 6.3
via3 $x_pm 6.3
hwire metal3 6.3 $x_pm 105.3
route [list 105.3 6.3] 105.3 [pad XLAT INM]
route [pad XTRIM OUTM] 105.3 [list 105.3 7.375]

# Latch outputs to the converter, pad to pad in straight Metal2 runs of 3.0
# and 1.9 um. The converter stands so that its input pads face the latch's
# outputs, and Metal2 without vias loads them less than Metal3 with its via
# stacks.
foreach {output input} {OUTP INP OUTM INM} {
    lassign [pad XLAT $output] x1 y
    lassign [pad XC2C $input] x2
    hwire metal2 $y $x1 $x2 0.2
}

# Local clocks
lassign [pad XCLK LCKB] x y
route [list $x $y] 141.5 [list 141.5 21.5]
# LCKB drops over the latch, 3.7 um clear of the preamplifier outputs' risers;
# beside PM's riser it kicked one latch input at every edge
route [list 141.5 21.5] 109.0 [pad XLAT LCKB]
lassign [pad XCLK RSTB] x y
route [list $x $y] 142.4 [list 142.4 22.4]
route [list 142.4 22.4] 124.665 [pad XLAT RSTB]

# The preamplifier's equaliser follows LCKB, on the latch's track line
lassign [pad XPRE EQB] x_eqb y_eqb
hwire metal3 21.5 109.0 92.8
via3 92.8 21.5
vwire metal4 92.8 21.5 $y_eqb
via3 92.8 $y_eqb
hwire metal3 $y_eqb 92.8 $x_eqb
via2 $x_eqb $y_eqb
tap CLKT [pad XCLK CLKT]
tap CLKT [pad XLAT LCK]

# The converter's clock continues from the latch's, in one Metal3 step
# to its pad below the inputs
lassign [pad XLAT LCK] x_lck y_lck
lassign [pad XC2C CLKT] x_ck y_ck
via2 $x_ck $y_ck
rect metal3 [expr {$x_lck - 0.2}] [expr {min($y_lck, $y_ck) - 0.2}] [expr {$x_ck + 0.2}] [expr {max($y_lck, $y_ck) + 0.2}]

# Bias lines
route [list $column(VBN) 5.5] 90.9 [pad XPRE VBN]
via3 $column(VBN) 5.5
route [list $column(VBPA) 15.0] 97.5 [pad XPRE VBPA]
via3 $column(VBPA) 15.0
route [list $column(VBL) 2.0] 106.6 [pad XLAT VBL]
via3 $column(VBL) 2.0
route [list $column(VBT) 44.6] 90.6 [pad XTRIM VBT]
via3 $column(VBT) 44.6

# Supplies
foreach instance {XSM XPRE XLAT} {
    lassign [pad $instance VSS] x y
    via2 $x $y
    strap [pad $instance VDD] $rail_vdd
}
# the converter stands above the rail
strap [pad XC2C VSS] $rail_vss_bottom
strap [pad XC2C VDD] $rail_vdd
foreach instance {XSP XTRIM XCLK} {
    lassign [pad $instance VSS] x y
    via2 $x $y
    strap [pad $instance VDD] $rail_vdd
}
foreach instance {XLU XLD} {
    strap [pad $instance VSS] $rail_vss_bottom
}

# Edge straps join the two VSS rails; the left one runs through the upper
# ladder's own bottom-plate stack, which is VSS
foreach x {1.0 156.5} {
    rect metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $height
    via3 $x $rail_vss_bottom
    via3 $x $rail_vss_top
}

# Ports, in the order of the schematic's .subckt line
set order 0
foreach {name layer x y} [list \
    VINP metal4 $column(VINP) 49.0 \
    VINM metal4 $column(VINM) 49.0 \
    UPREV metal2 [lindex [pad XLU FAR] 0] 49.6 \
    UTAP metal2 [lindex [pad XLU TAP] 0] 0.4 \
    DPREV metal2 [lindex [pad XLD FAR] 0] 49.6 \
    DTAP metal2 [lindex [pad XLD TAP] 0] 0.4 \
    T0 metal2 {*}[pad XTRIM T0] \
    T1 metal2 {*}[pad XTRIM T1] \
    T2 metal2 {*}[pad XTRIM T2] \
    T3 metal2 {*}[pad XTRIM T3] \
    CLKT metal4 $column(CLKT) 49.0 \
    CLKC metal4 $column(CLKC) 49.0 \
    PH1T metal4 $column(PH1T) 49.0 \
    PH1C metal4 $column(PH1C) 49.0 \
    PH2T metal4 $column(PH2T) 49.0 \
    PH2C metal4 $column(PH2C) 49.0 \
    VBN metal4 $column(VBN) 49.0 \
    VBPA metal4 $column(VBPA) 49.0 \
    VBL metal4 $column(VBL) 49.0 \
    VBT metal4 $column(VBT) 49.0 \
    VCMX metal4 $column(VCMX) 49.0 \
    D metal2 {*}[pad XC2C D] \
    VDD metal3 1.0 $rail_vdd \
    VSS metal3 1.0 $rail_vss_bottom] {
    port_label $name $layer $x $y [incr order]
}

select top cell
writeall force
gds write $cell.gds
quit -noprompt
