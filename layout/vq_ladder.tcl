# vq_ladder layout: one segment of the reference ladder with its tap capacitor

# Pad centres in the cell's own um (cell box 14.0 x 23.0)
#   FAR 12.00 22.60     TAP 12.00  0.40     VSS  2.50  0.40
# FAR sits on the top edge and TAP on the bottom edge at the same x, so a
# segment placed directly below another (no flip) joins its FAR to the
# upper segment's TAP. The VSS rail is Metal1 only, under the TAP pad.

# Device sizes (schematic vq_ladder)
set RSEG_w 4
set RSEG_l 2.0
set CTAP_w 10
set CTAP_l 10

# Floor plan
set cell vq_ladder
set width 14.0
set height 23.0
set rail 0.8
set x_port 12.0

set top $cell
cd build/layout
foreach old [glob -nocomplain $cell.mag ${cell}_*.mag] { file delete -force $old }
load $top
select top cell
units microns
snap internal
drc off

# Drawing helpers
source ../../layout/draw.tcl

proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    square via1 $x $y 0.1
}

# Metal2 up to Metal5 at one point (Metal3 and Metal4 only as landing squares)
proc stack {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square metal5 $x $y 0.2
    square via2 $x $y 0.1
    square via3 $x $y 0.1
    square via4 $x $y 0.1
}

# TopMetal1 down to Metal5 (TopVia1 with its Metal5 island)
proc top_via {x y} {
    square metal6 $x $y 0.82
    square via5 $x $y 0.31
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc hwire {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc pad {name order x y} {
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    box [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    label $name c metal2
    select area label
    port make $order
    select clear
}

# Place a generated device with the centre of its bounding box at (x, y).
# The child is renamed after its instance to keep other cells' devices apart.
proc device {name kind x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    set child [instance list celldef $name]
    cellname rename $child ${::top}_$name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x - ($x2 - $x1) / 2.0}]] [snap [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Supply rail and substrate tie
rect metal1 0 0 $width $rail
rect psubdiff 0.3 0.25 [expr {$width - 0.3}] 0.55
rect psc 0.4 0.32 [expr {$width - 0.4}] 0.48

# Tap capacitor: Metal5 bottom plate at VSS, top plate at TAP
set plate [expr {$CTAP_w + 1.2}]
set cx1 0.2
set cy1 [expr {$rail + 0.6}]
set cx2 [expr {$cx1 + $plate}]
set y_cap [expr {$cy1 + $plate / 2}]
device ctap cap_cmim [expr {$cx1 + $plate / 2}] $y_cap w $CTAP_w l $CTAP_l
rect metal5 0.6 0.1 1.4 [expr {$cy1 + 0.1}]
stack 1.0 0.4
via 1.0 0.4
rect metal6 [expr {$cx2 - 1.6}] [expr {$y_cap - 0.82}] $x_port [expr {$y_cap + 0.82}]
top_via $x_port $y_cap
stack $x_port $y_cap

# Ladder resistor at the top, its guard ring tied down to the rail
# The guard ring lies 0.74 beyond the body across it and 1.17 beyond its ends
set ring_x [expr {$RSEG_w / 2 + 0.74}]
set ring_y [expr {$RSEG_l / 2 + 1.17}]
set x_res 6.0
set y_res [expr {$height - 0.45 - $ring_y}]
device rseg rppd $x_res $y_res w $RSEG_w l $RSEG_l bar 0
set rx1 [expr {$x_res - $ring_x}]
set ry1 [expr {$y_res - $ring_y}]
set y_far [expr {$y_res + $RSEG_l / 2 + 0.24}]
set y_near [expr {$y_res - $RSEG_l / 2 - 0.24}]
rect metal1 [expr {$rx1 + 0.1}] $rail [expr {$rx1 + 0.4}] [expr {$ry1 + 0.2}]

# FAR up to the top edge, TAP down past the capacitor to the bottom edge.
# The generator already puts Metal2 on both resistor contacts.
set x_contact [expr {$x_res + $RSEG_w / 2 - 0.5}]
hwire metal2 $y_far $x_contact $x_port
vwire metal2 $x_port $y_far [expr {$height - 0.4}]
hwire metal2 $y_near $x_contact $x_port
vwire metal2 $x_port $y_near 0.4

pad FAR 1 $x_port [expr {$height - 0.4}]
pad TAP 2 $x_port 0.4
pad VSS 3 2.5 0.4
via 2.5 0.4

select top cell
writeall force
gds write $top.gds

# Magic writes rppd without EXTBlock; the extractor needs it
puts [exec python3 ../../layout/extblock.py $top.gds]
quit -noprompt
