# vq_subtractor layout: switched-capacitor subtractor of the comparator slice

# Pad centres in the cell's own um (cell box 48.0 x 23.5)
#   VIN  0.40 11.15     TAP  0.40 12.20     VCMX 0.40 13.25     X 47.60  8.00
#   PH1  2.63  2.58     PH2  7.61  2.58     PH1B 1.33 20.62     PH2B 5.29 19.92
#   VDD  0.40 23.10     VSS  0.40  0.40     (rails span the full width)
# The clock pads lie left of both capacitors, each at its own x, so a
# vertical Metal4 line can drop onto each without passing under a plate.
# The rows sit on the signal tracks, so the clock pads move with the
# widest finger of each row and the columns with the gate lengths.

# Device sizes (schematic vq_subtractor)
set MN1_w 8
set MN1_l 0.3
set MP1_w 4
set MP1_l 0.2
set MN2_w 8
set MN2_l 0.3
set MP2_w 4
set MP2_l 0.2
set MP3_w 3
set MP3_l 0.13
set MN4_w 1
set MN4_l 0.3
set MP4_w 2
set MP4_l 0.13
set XCC_w 18.2
set XCB_w 13.5
set switch_fingers 2

# Floor plan
set cell vq_subtractor
set width 48.0
set height 23.5
set rail 0.8
set gap 1.0
set pad_left 0.4

# Signal tracks on Metal2 between the rows
set track_pitch 1.05
set y_track(X) 8.0
set y_track(B) [expr {$y_track(X) + $track_pitch}]
set y_track(A) [expr {$y_track(B) + $track_pitch}]
set y_track(VIN) [expr {$y_track(A) + $track_pitch}]
set y_track(TAP) [expr {$y_track(VIN) + $track_pitch}]
set y_track(VCMX) [expr {$y_track(TAP) + $track_pitch}]
set y_jog [expr {$y_track(VCMX) + $track_pitch}]

# Columns left to right: name, NMOS, PMOS, fingers, net of even and odd stripes
set columns [list \
    [list tap MN1 MP1 $switch_fingers A TAP] \
    [list input MN2 MP2 $switch_fingers A VIN] \
    [list reset {} MP3 1 VCMX B] \
    [list output MN4 MP4 1 B X]]

# Rows close on the tracks to keep the stripe links of A and B short;
# clock lines below the NMOS row and above the PMOS row
set finger_n 0
set finger_p 0
foreach column $columns {
    lassign $column name nmos pmos fingers
    if {$nmos ne ""} { set finger_n [expr {max($finger_n, [set ${nmos}_w] / double($fingers))}] }
    set finger_p [expr {max($finger_p, [set ${pmos}_w] / double($fingers))}]
}
set y_nmos_gate [expr {$y_track(X) - 0.6 - $finger_n - 0.22}]
set y_nmos_line [expr {$y_nmos_gate - 0.6}]
set y_pmos_gate [expr {$y_jog + 0.6 + $finger_p + 0.22}]
set y_ph2b [expr {$y_pmos_gate + 0.8}]
set y_ph1b [expr {$y_ph2b + 0.7}]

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
    foreach layer {metal2 metal3 metal4 metal5} { square $layer $x $y 0.2 }
    foreach cut {via2 via3 via4} { square $cut $x $y 0.1 }
}

# TopMetal1 down to Metal5 (TopVia1 with its Metal5 island)
proc top_via {x y} {
    square metal6 $x $y 0.82
    square via5 $x $y 0.31
}

proc vwire {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc hwire {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - 0.13}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $half}]
}

proc pad {name order x y {on_m1 1}} {
    if {$on_m1} { via $x $y }
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    box [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    label $name c metal2
    select area label
    port make $order
    select clear
}

# Generate a device and rename the child after its instance, to keep the
# names of other cells' devices apart; returns the child's bounding box
proc generate {name kind args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    set child [instance list celldef $name]
    cellname rename $child ${::top}_$name
    select cell $name
    return [box values]
}

# Transistor centred on x with its gate bar at y. The generator draws poly
# 0.07 past the bar, so the bar centre sits 0.15 inside the child's box.
proc device {name kind x y args} {
    lassign [generate $name $kind {*}$args] x1 y1 x2 y2
    if {$kind eq "sg13_lv_nmos"} {
        set y_bottom [expr {$y - 0.15}]
    } else {
        set y_bottom [expr {$y + 0.15 - ($y2 - $y1)}]
    }
    move to [snap [expr {$x - ($x2 - $x1) / 2}]] [snap $y_bottom]
    select clear
}

# Capacitor with its Metal5 plate centred at (x, y)
proc capacitor {name x y size} {
    lassign [generate $name cap_cmim w $size l $size] x1 y1 x2 y2
    move to [snap [expr {$x - ($x2 - $x1) / 2}]] [snap [expr {$y - ($y2 - $y1) / 2}]]
    select clear
}

# Finger pitch and half width of the diffusion of one device
proc pitch {l} { return [expr {$l + 0.38}] }
proc half_width {l fingers} { return [expr {$fingers * [pitch $l] / 2 + 0.15}] }
proc stripe_x {x l fingers k} { return [expr {$x + ($k - $fingers / 2.0) * [pitch $l]}] }

set opts {guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}

# Supply rails and taps
foreach {y1 y2} [list 0 $rail [expr {$height - $rail}] $height] {
    rect metal1 0 $y1 $width $y2
    rect metal2 0 $y1 $width $y2
    for {set x 0.6} {$x < $width - 0.4} {set x [expr {$x + 1.0}]} {
        square via1 $x [expr {($y1 + $y2) / 2}] 0.1
    }
}
rect psubdiff 0.3 0.25 [expr {$width - 0.3}] 0.55
rect psc 0.4 0.32 [expr {$width - 0.4}] 0.48

# Column positions from the device sizes
set x_next [expr {$pad_left + 0.4 + $gap}]
foreach column $columns {
    lassign $column name nmos pmos fingers even odd
    set half 0
    foreach device [list $nmos $pmos] {
        if {$device ne ""} {
            set half [expr {max($half, [half_width [set ${device}_l] $fingers])}]
        }
    }
    set x_column($name) [expr {$x_next + $half}]
    set x_next [expr {$x_next + 2 * $half + $gap}]
}
set x_devices_end [expr {$x_next - $gap}]

# Switches: NMOS row aligned on its gate bar, PMOS row likewise
set y_pmos_bottom $y_pmos_gate
foreach column $columns {
    lassign $column name nmos pmos fingers even odd
    set x $x_column($name)
    foreach device [list $nmos $pmos] kind {sg13_lv_nmos sg13_lv_pmos} {
        if {$device eq ""} { continue }
        set w [expr {[set ${device}_w] / double($fingers)}]
        set l [set ${device}_l]
        if {$kind eq "sg13_lv_nmos"} {
            set y [expr {$y_nmos_gate + $w / 2 + 0.22}]
            device $device $kind $x $y_nmos_gate w $w l $l nf $fingers topc 0 botc 1 {*}$opts
            set stripe_end [expr {$y + $w / 2 - 0.07}]
        } else {
            set y [expr {$y_pmos_gate - $w / 2 - 0.22}]
            device $device $kind $x $y_pmos_gate w $w l $l nf $fingers topc 1 botc 0 {*}$opts
            set stripe_end [expr {$y - $w / 2 + 0.07}]
            set y_pmos_bottom [expr {min($y_pmos_bottom, $y - $w / 2)}]
        }
        for {set k 0} {$k <= $fingers} {incr k} {
            set stripe($device,$k) [list [stripe_x $x $l $fingers $k] $stripe_end]
        }
    }
}

# NWell over the PMOS row and the VDD tie
set x_well_end [expr {$x_devices_end + 0.6}]
rect nwell 0 [expr {$y_pmos_bottom - 0.5}] $x_well_end $height
rect nsubdiff 0.3 [expr {$height - 0.55}] [expr {$x_well_end - 0.3}] [expr {$height - 0.25}]
rect nsc 0.4 [expr {$height - 0.48}] [expr {$x_well_end - 0.4}] [expr {$height - 0.32}]

# Stripe links: NMOS stripe up to its PMOS stripe, with a jog where the
# lengths differ, and a via onto the net's track
foreach column $columns {
    lassign $column name nmos pmos fingers even odd
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        set y_net $y_track($net)
        if {$nmos ne "" && $pmos ne ""} {
            lassign $stripe($nmos,$k) xn yn
            lassign $stripe($pmos,$k) xp yp
            rect metal1 [expr {$xn - 0.13}] $yn [expr {$xn + 0.13}] [expr {$y_jog + 0.13}]
            rect metal1 [expr {min($xn, $xp) - 0.13}] [expr {$y_jog - 0.13}] [expr {max($xn, $xp) + 0.13}] [expr {$y_jog + 0.13}]
            rect metal1 [expr {$xp - 0.13}] [expr {$y_jog - 0.13}] [expr {$xp + 0.13}] $yp
            set x_via $xn
        } else {
            lassign $stripe($pmos,$k) xp yp
            rect metal1 [expr {$xp - 0.13}] [expr {$y_net - 0.15}] [expr {$xp + 0.13}] $yp
            set x_via $xp
        }
        via $x_via $y_net
        lappend taps($net) $x_via
    }
}

# Clock lines and pads
set x_tap $x_column(tap)
set x_input $x_column(input)
set x_reset $x_column(reset)
set x_output $x_column(output)
foreach x [list $x_tap $x_input $x_output] {
    rect metal1 [expr {$x - 0.13}] [expr {$y_nmos_line - 0.15}] [expr {$x + 0.13}] $y_nmos_gate
}
hwire metal1 $y_nmos_line $x_input $x_output
pad PH1 5 $x_tap $y_nmos_line
pad PH2 7 $x_reset $y_nmos_line

foreach x [list $x_input $x_output] {
    rect metal1 [expr {$x - 0.13}] $y_pmos_gate [expr {$x + 0.13}] [expr {$y_ph2b + 0.15}]
    via $x $y_ph2b
}
hwire metal2 $y_ph2b $x_input $x_output
set x_ph1b [expr {$x_tap - 1.3}]
foreach x [list $x_tap $x_reset] {
    rect metal1 [expr {$x - 0.13}] $y_pmos_gate [expr {$x + 0.13}] [expr {$y_ph1b + 0.15}]
}
hwire metal1 $y_ph1b $x_ph1b $x_reset
pad PH1B 6 $x_ph1b $y_ph1b
pad PH2B 8 $x_input $y_ph2b 0

# Capacitors: XCB (B over A) beside the switches, XCC (X over VIN) at the right
set plate_cc [expr {$XCC_w + 1.2}]
set plate_cb [expr {$XCB_w + 1.2}]
set x_cc2 [expr {$width - 1.5}]
set x_cc1 [expr {$x_cc2 - $plate_cc}]
set x_cb2 [expr {$x_cc1 - 0.6}]
set x_cb1 [expr {$x_cb2 - $plate_cb}]
set y_mid [expr {$height / 2}]
capacitor XCC [expr {($x_cc1 + $x_cc2) / 2}] $y_mid $XCC_w
capacitor XCB [expr {($x_cb1 + $x_cb2) / 2}] $y_mid $XCB_w

# Plate taps: bottom plates through the plate margin, top plates through
# TopVia1 on a Metal5 island beside the plate
set x_a [expr {$x_cb1 + 0.3}]
set x_vin [expr {$x_cc1 + 0.3}]
set x_b [expr {$x_cb1 - 0.61}]
set x_x [expr {$x_cc2 + 0.56}]
stack $x_a $y_track(A)
stack $x_vin $y_track(VIN)
top_via $x_b $y_track(B)
stack $x_b $y_track(B)
rect metal6 $x_b [expr {$y_track(B) - 0.82}] [expr {$x_cb1 + 1.3}] [expr {$y_track(B) + 0.82}]
top_via $x_x $y_track(X)
stack $x_x $y_track(X)
rect metal6 [expr {$x_cc2 - 1.3}] [expr {$y_track(X) - 0.82}] $x_x [expr {$y_track(X) + 0.82}]

# Tracks
lappend taps(A) $x_a
lappend taps(B) $x_b
lappend taps(VIN) $pad_left $x_vin
lappend taps(TAP) $pad_left
lappend taps(VCMX) $pad_left
lappend taps(X) [expr {$width - 0.4}]
foreach net {X B A VIN TAP VCMX} {
    set xs [lsort -real $taps($net)]
    hwire metal2 $y_track($net) [lindex $xs 0] [lindex $xs end]
}

pad VIN 1 $pad_left $y_track(VIN) 0
pad TAP 2 $pad_left $y_track(TAP) 0
pad VCMX 3 $pad_left $y_track(VCMX) 0
pad X 4 [expr {$width - 0.4}] $y_track(X) 0
pad VDD 9 $pad_left [expr {$height - $rail / 2}] 0
pad VSS 10 $pad_left [expr {$rail / 2}] 0

select top cell
writeall force
gds write $top.gds
quit -noprompt
