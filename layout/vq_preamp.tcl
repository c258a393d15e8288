# vq_preamp: preamplifier of the comparator slice, drawn from the device sizes below

# Pad centres in the cell's own um (cell box 13.0 x 14.5)
#   INP   0.80  7.72     INM  0.80  4.70
#   OUTP 12.20  8.60     OUTM 12.20 9.80
#   VBN   0.80  3.42     VBPA 6.50 13.00     EQB  0.80 12.50
#   VDD   0.80 14.10     VSS  0.80  0.40     (rails span the full width)

# Device sizes (schematic vq_preamp)
set MIP_w 4.0
set MIP_l 0.2
set MIP_fingers 2
set MT_w 2.0
set MT_l 0.5
set MT_units 4
set MLP_w 1.15
set MLP_l 0.16
set MEP_w 0.5
set MEP_l 0.13

# Floor plan
set cell vq_preamp
set width 13.0
set height 14.5
set xc [expr {$width / 2}]
set rail 0.8
set pitch [expr {max($MIP_l, $MLP_l, $MEP_l) + 1.4}]
set pad_left 0.8
set pad_right [expr {$width - 0.8}]

set y_tail [expr {$rail + 0.4 + $MT_w / 2}]
set y_tail_gate [expr {$y_tail + $MT_w / 2 + 0.22}]
set y_tail_bus [expr {$y_tail_gate + 0.58}]
set y_inm [expr {$y_tail_bus + 0.7}]
set finger_w [expr {$MIP_w / $MIP_fingers}]
set y_pair [expr {$y_inm + $finger_w / 2 + 0.8}]
set y_inp [expr {$y_pair + $finger_w / 2 + 0.22}]
set y_low [expr {$y_inp + 0.88}]
set y_high [expr {$y_low + 1.2}]
set y_cross [expr {($y_low + $y_high) / 2}]
set y_pmos [expr {$y_high + $MLP_w / 2 + 1.025}]
set y_eqb [expr {$y_pmos + 1.1}]
set y_vbpa_pad [expr {$height - $rail - 0.7}]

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
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc hwire {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - 0.13}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $half}]
}

# M2 column between two vias; the ends land on Metal1
proc column {x y1 y2} {
    via $x $y1
    via $x $y2
    vwire metal2 $x $y1 $y2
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

# Place a generated device with its channel centre at (x, y). The
# generator offsets the channel when gate contacts sit on one side only,
# so the centre is read from the D label inside the child. The child is
# renamed after its instance to keep the names of other cells' devices apart.
# Terminal label centres land in pin(NAME,LABEL), in cell coordinates.
proc device {name kind x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    set child [instance list celldef $name]
    cellname rename $child ${::top}_$name
    set child ${::top}_$name
    load $child
    select top cell
    lassign [box values] x1 y1 x2 y2
    set found {}
    foreach terminal {G D S D0 S1 D2 S3 D4} {
        box -100 -100 -100 -100
        if {![catch {findlabel $terminal}] && [lindex [box values] 0] != -100} {
            lassign [box values] lx1 ly1 lx2 ly2
            dict set found $terminal [list [expr {($lx1 + $lx2) / 2.0}] [expr {($ly1 + $ly2) / 2.0}]]
        }
    }
    set yc [lindex [dict get $found [expr {[dict exists $found D] ? "D" : "D0"}]] 1]
    set xm [expr {($x1 + $x2) / 2}]
    set dx [snap [expr {$x + $x1 - $xm}]]
    set dy [snap [expr {$y + $y1 - $yc}]]
    dict for {terminal point} $found {
        set ::pin($name,$terminal) [list [expr {[lindex $point 0] - $x1 + $dx}] [expr {[lindex $point 1] - $y1 + $dy}]]
    }
    load $::top
    select top cell
    select cell $name
    move to $dx $dy
    select clear
}

# Generator geometry of one finger: contact stripe centres l/2 + 0.19 off the
# gate, stripes w/2 - 0.07 tall each side, gate contacts w/2 + 0.22 off.
proc stripe {l} { return [expr {$l / 2 + 0.19}] }
proc stripe_half {w} { return [expr {$w / 2 - 0.07}] }
proc gate_y {w} { return [expr {$w / 2 + 0.22}] }

set opts {guard 0 viasrc 0 viadrn 0 viagate 0}
proc column_x {k} { return [expr {$::xc + ($k - 2.5) * $::pitch}] }

# Supply rails and taps
foreach {y1 y2} [list 0 $rail [expr {$height - $rail}] $height] {
    rect metal1 0 $y1 $width $y2
    rect metal2 0 $y1 $width $y2
    for {set x 0.6} {$x < $width - 0.4} {set x [expr {$x + 1.0}]} {
        rect via1 [expr {$x - 0.1}] [expr {($y1 + $y2) / 2 - 0.1}] [expr {$x + 0.1}] [expr {($y1 + $y2) / 2 + 0.1}]
    }
}
rect psubdiff 0.3 0.25 [expr {$width - 0.3}] 0.55
rect psc 0.4 0.32 [expr {$width - 0.4}] 0.48
rect nwell 0 [expr {$y_pmos - 1.3}] $width $height
rect nsubdiff 0.3 [expr {$height - 0.65}] [expr {$width - 0.3}] [expr {$height - 0.35}]
rect nsc 0.4 [expr {$height - 0.58}] [expr {$width - 0.4}] [expr {$height - 0.42}]

# Tail: four units on one diffusion, outer and centre regions at VSS
set tail_pitch [expr {$MT_l + 0.38}]
device tail sg13_lv_nmos $xc $y_tail w $MT_w l $MT_l nf $MT_units conn_gates 1 topc 1 botc 0 {*}$opts
set tail_columns {}
for {set j 0} {$j <= $MT_units} {incr j} {
    set x [expr {$xc + ($j - $MT_units / 2.0) * $tail_pitch}]
    if {$j % 2 == 0} {
        rect metal1 [expr {$x - 0.13}] [expr {$rail - 0.1}] [expr {$x + 0.13}] $y_tail
    } else {
        lappend tail_columns $x
    }
}
set y_vbn [snap [lindex $pin(tail,G) 1]]
hwire metal1 $y_vbn $pad_left [expr {$xc - $MT_units / 2.0 * $tail_pitch}] 0.08
pad VBN 5 $pad_left $y_vbn

# Input pair, ABBA with a dummy at each end, one finger per diffusion.
# A is XMIP (drain OUTM, gate INP), B is XMIM (drain OUTP, gate INM).
set s [stripe $MIP_l]
set h [stripe_half $finger_w]
set g [gate_y $finger_w]
set sources {}
foreach {k name role} {0 dummy_left D 1 pair_a1 A 2 pair_b1 B 3 pair_b2 B 4 pair_a2 A 5 dummy_right D} {
    set x [column_x $k]
    set outer [expr {$k < 3 ? -1 : 1}]
    switch $role {
        A { device $name sg13_lv_nmos $x $y_pair w $finger_w l $MIP_l nf 1 topc 1 botc 0 {*}$opts }
        default { device $name sg13_lv_nmos $x $y_pair w $finger_w l $MIP_l nf 1 topc 0 botc 1 {*}$opts }
    }
    switch $role {
        D {
            # Gate, source and drain joined and taken to VSS
            rect metal1 [expr {$x - $s - 0.13}] [expr {$y_pair - $g - 0.08}] [expr {$x + $s + 0.13}] [expr {$y_pair + $h}]
            via $x [expr {$y_pair - $g}]
            vwire metal2 $x [expr {$y_pair - $g}] [expr {$rail / 2}]
        }
        A {
            set drain_a($k) [expr {$x + $outer * $s}]
            lappend sources [expr {$x - $outer * $s}]
        }
        B {
            set drain_b($k) [expr {$x + $outer * $s}]
            lappend sources [expr {$x - $outer * $s}]
            rect metal1 [expr {$x - 0.13}] [expr {$y_inm - 0.08}] [expr {$x + 0.13}] [expr {$y_pair - $g + 0.08}]
        }
    }
}

# Gate bars: INP on the top contacts, INM below the row
hwire metal1 $y_inp $pad_left [column_x 4] 0.08
hwire metal1 $y_inm $pad_left [column_x 3] 0.08
pad INP 1 $pad_left $y_inp
pad INM 2 $pad_left $y_inm

# Tail net on Metal2
set xs [lsort -real [concat $sources $tail_columns]]
hwire metal2 $y_tail_bus [lindex $xs 0] [lindex $xs end]
foreach x $sources { via $x $y_pair; vwire metal2 $x $y_pair $y_tail_bus }
foreach x $tail_columns { via $x $y_tail; vwire metal2 $x $y_tail $y_tail_bus }

# PMOS row: equaliser half and load on each side, mirrored with OUTP and
# OUTM swapped; columns 1 and 4 stay empty
set sl [stripe $MLP_l]
set se [stripe $MEP_l]
device equaliser_p sg13_lv_pmos [column_x 0] $y_pmos w $MEP_w l $MEP_l nf 1 topc 1 botc 0 {*}$opts
device load_p sg13_lv_pmos [column_x 2] $y_pmos w $MLP_w l $MLP_l nf 1 topc 0 botc 1 {*}$opts
device load_m sg13_lv_pmos [column_x 3] $y_pmos w $MLP_w l $MLP_l nf 1 topc 0 botc 1 {*}$opts
device equaliser_m sg13_lv_pmos [column_x 5] $y_pmos w $MEP_w l $MEP_l nf 1 topc 1 botc 0 {*}$opts

# Supply columns
foreach x [list [expr {[column_x 2] - $sl}] [expr {[column_x 3] + $sl}]] {
    via $x $y_pmos
    vwire metal2 $x $y_pmos [expr {$height - $rail / 2}]
}

# Output buses. OUTP runs high on the left and low on the right, OUTM the
# other way, so both nets carry the same drop lengths from the two rows.
set x_start [expr {[column_x 0] - $se}]
set cross [expr {$xc - 0.45}]
hwire metal1 $y_high [expr {[column_x 0] + $se}] [expr {$xc - 0.03}]
hwire metal1 $y_low $x_start $cross
rect metal1 [expr {$xc - 0.1}] [expr {$y_low - 0.15}] [expr {$xc + 0.1}] [expr {$y_high + 0.15}]
hwire metal1 $y_low [expr {$xc + 0.03}] $pad_right
hwire metal1 $y_high [expr {2 * $xc - $cross}] $pad_right
via $cross $y_low
via [expr {2 * $xc - $cross}] $y_high
vwire metal2 $cross $y_low $y_cross
hwire metal2 $y_cross $cross [expr {2 * $xc - $cross}] 0.13
vwire metal2 [expr {2 * $xc - $cross}] $y_cross $y_high

# OUTP drops
column [expr {[column_x 0] + $se}] $y_pmos $y_high
column [expr {[column_x 2] + $sl}] $y_pmos $y_high
column [expr {[column_x 5] + $se}] $y_pmos $y_low
column $drain_b(2) $y_pair $y_high
column $drain_b(3) $y_pair $y_low

# OUTM drops
column [expr {[column_x 5] - $se}] $y_pmos $y_high
column [expr {[column_x 3] - $sl}] $y_pmos $y_high
column [expr {[column_x 0] - $se}] $y_pmos $y_low
column $drain_a(1) $y_pair $y_low
column $drain_a(4) $y_pair $y_high

pad OUTP 3 $pad_right $y_low
pad OUTM 4 $pad_right $y_high

# Load bias: bar under the two loads, Metal2 up the centre to the pad
set gl [gate_y $MLP_w]
hwire metal1 [expr {$y_pmos - $gl}] [column_x 2] [column_x 3] 0.08
via $xc [expr {$y_pmos - $gl}]
vwire metal2 $xc [expr {$y_pmos - $gl}] $y_vbpa_pad
pad VBPA 6 $xc $y_vbpa_pad 0

# Equaliser gates
set ge [gate_y $MEP_w]
foreach k {0 5} {
    set x [column_x $k]
    rect metal1 [expr {$x - 0.13}] [expr {$y_pmos + $ge - 0.08}] [expr {$x + 0.13}] [expr {$y_eqb + 0.08}]
}
hwire metal1 $y_eqb $pad_left [column_x 5] 0.08
pad EQB 7 $pad_left $y_eqb

pad VDD 8 $pad_left [expr {$height - $rail / 2}] 0
pad VSS 9 $pad_left [expr {$rail / 2}] 0

select top cell
cellname delete (UNNAMED)
writeall force
gds write $top.gds
quit -noprompt
