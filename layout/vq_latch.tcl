# vq_latch layout: clocked latch with resistive loads

# Pad centres in the cell's own um (cell box 30.00 x 20.06)
#   INP   0.60  8.31     INM   1.70  7.38     VBL  0.60  3.60
#   LCKB  0.60  6.49     LCK  22.02  6.09     RSTB 18.67 14.19
#   OUTP 29.50 11.45     OUTM 29.50  9.65
#   VDD  29.00 19.66     VSS  29.00  0.40     (rails span the full width)
# Matching: input pair and cross-coupled pair each in common-centroid order ABBA

# Device sizes (schematic vq_latch); RLM, MIM, MXM, MSR equal RLP, MIP, MXP, MST
set RLP_w 0.5
set RLP_l 6.6
set MR_w 0.5
set MR_l 0.13
set MIP_w 1.0
set MXP_w 3.0
set pair_l 0.13
set pair_fingers 2
set MST_w 8.0
set MST_l 0.13
set switch_finger_w 2.0
# MT1 to MT28, drawn as one row of fingers
set MT_count 28
set MT_w 2.0
set MT_l 0.5

# Floor plan
set width 30.0
set rail_h 0.8
set slot 1.1
set pair_width [expr {(2 * $pair_fingers - 1) * $slot + 0.81}]
# the pairs sit near the right edge to keep OUTP and OUTM short
set center [expr {$width - $pair_width - 3.7}]
set bus_pitch 1.6
set cell vq_latch

cd build/layout
foreach old [glob -nocomplain $cell.mag ${cell}_*.mag] { file delete -force $old }
load $cell
select top cell
units microns
drc off

# Drawing helpers
proc snap_um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap_um $x1] [snap_um $y1] [snap_um $x2] [snap_um $y2]
    paint $layer
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via onto a device contact
proc contact_via {x y {m1 0.15}} {
    if {$m1 > 0} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - $m1}] [expr {$x + 0.15}] [expr {$y + $m1}]
    }
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# straps run half their width past both ends so that corners close
proc vstrap {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.1}]
}

proc hstrap {layer y x1 x2 {half 0.1}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc device {name x y generator args} {
    global cell
    box [snap_um $x] [snap_um $y] [snap_um $x] [snap_um $y]
    magic::gencell sg13g2::$generator $name {*}$args
    # generated names are shared by every cell drawn in the same folder
    cellname rename [instance list celldef $name] ${cell}_$name
    load $cell
    select top cell
}

# centre of a device terminal in cell coordinates
proc pin {name label} {
    box -100 -100 -100 -100
    findlabel $name/$label
    set b [box values]
    if {[lindex $b 0] == -100} {
        error "no terminal $label on $name"
    }
    return [list [snap_um [lindex $b 0]] [snap_um [lindex $b 1]]]
}

proc terminal {name index x y} {
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal2 [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c metal2
    select area label
    port make $index
    select clear
    puts [format "pad %-5s %6.2f %6.2f" $name $x $y]
}

# multi-finger nmos centred on x: gates joined on top, drains on Metal2, sources left on Metal1
proc finger_row {name x y w l nf} {
    device $name 0 $y sg13_lv_nmos w $w l $l nf $nf guard 0 topc 1 botc 0 \
        conn_gates 1 viasrc 0 viadrn 100 viagate 0
    select cell $name
    set span [expr {[lindex [box values] 2] - [lindex [box values] 0]}]
    move to [snap_um [expr {$x - $span / 2.0}]] [snap_um $y]
    select clear
    lassign [pin $name D0] x0 yc
    set pitch [expr {[lindex [pin $name S1] 0] - $x0}]
    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xf [expr {$x0 + $i * $pitch}]
        if {$i % 2} {lappend sources $xf} else {lappend drains $xf}
    }
    hstrap metal2 $yc [lindex $drains 0] [lindex $drains end] 0.15
    return [list $yc [expr {$yc - $w / 2.0 + 0.07}] [lindex [pin $name G] 1] $drains $sources]
}

# source bar below a finger row
proc source_bar {row y} {
    lassign $row yc bottom gate drains sources
    hstrap metal1 $y [expr {[lindex $drains 0] - 0.1}] [expr {[lindex $drains end] + 0.1}] 0.15
    foreach xs $sources {
        vstrap metal1 $xs $y [expr {$yc}]
    }
}

# Substrate tap and VSS rail
rect metal1 0 0 $width $rail_h
rect metal2 0 0 $width $rail_h
rect psubdiff 0.3 0.15 [expr {$width - 0.3}] 0.65
rect psubdiffcont 0.4 0.25 [expr {$width - 0.4}] 0.55
for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
    via1 $x [expr {$rail_h / 2}]
}

# Tail
set tail_y 1.2
set tail [finger_row MT [expr {$width / 2}] $tail_y $MT_w $MT_l $MT_count]
lassign $tail tail_yc tail_bottom tail_gate tail_drains tail_sources
foreach xs $tail_sources {
    vstrap metal1 $xs [expr {$rail_h - 0.1}] $tail_yc
}
hstrap metal1 $tail_gate 0.6 [lindex $tail_drains 0] 0.08
via1 0.6 $tail_gate
terminal VBL 6 0.6 $tail_gate

# Clock switches
set switch_nf [expr {int(round($MST_w / $switch_finger_w))}]
set switch_y [expr {$tail_gate + 0.08 + 0.18 + 0.3 + 0.18 - 0.25}]
set input_x [expr {$center - 0.4 - $pair_width}]
set cross_x [expr {$center + 0.4}]
set rows {}
foreach {name pair_x} [list MST $input_x MSR $cross_x] {
    set x [expr {$pair_x + $pair_width / 2.0}]
    lappend rows $name [finger_row $name $x $switch_y $switch_finger_w $MST_l $switch_nf]
}
set tail_bar [expr {$switch_y + 0.25 - 0.18 - 0.15}]
# TAIL leaves the bar beside the switch, clear of its drain pads, and jogs onto a tail drain
foreach {name row} $rows {
    source_bar $row $tail_bar
    set tap [expr {[lindex $row 3 0] - 0.6}]
    hstrap metal1 $tail_bar $tap [lindex $row 3 0] 0.15
    via1 $tap $tail_bar
    set best [lindex $tail_drains 0]
    foreach xd $tail_drains {
        if {abs($xd - $tap) < abs($best - $tap)} {set best $xd}
    }
    rect metal2 [expr {$tap - 0.15}] [expr {$tail_gate - 0.1}] [expr {$tap + 0.15}] $tail_bar
    hstrap metal2 $tail_gate $tap $best
    vstrap metal2 $best $tail_gate $tail_yc
}
set switch_gate [lindex [dict get $rows MST] 2]
# LCKB runs low and rises beside the switch: along the INM bar it kicked INM
# alone at every clock edge
set lckb_run_y [expr {$tail_gate + 1.3}]
set lckb_riser_x [expr {[lindex [dict get $rows MST] 3 0] - 0.6}]
hstrap metal1 $lckb_run_y 0.6 $lckb_riser_x 0.08
vstrap metal1 0.6 $lckb_run_y $switch_gate
vstrap metal1 $lckb_riser_x $lckb_run_y $switch_gate
hstrap metal1 $switch_gate $lckb_riser_x [lindex [dict get $rows MST] 3 0] 0.08
via1 0.6 $switch_gate
terminal LCKB 4 0.6 $switch_gate
# LCK is tapped between the switches. Run out to the right edge, it lay
# under the cross pair's OUTP gates and took more of OUTP than of OUTM
set lck_x [expr {[lindex [dict get $rows MSR] 3 0] - 1.6}]
set lck_y [expr {$switch_gate - 0.4}]
hstrap metal1 $switch_gate $lck_x [lindex [dict get $rows MSR] 3 0] 0.08
rect metal1 [expr {$lck_x - 0.15}] [expr {$lck_y - 0.15}] [expr {$lck_x + 0.15}] [expr {$switch_gate + 0.08}]
via1 $lck_x $lck_y
terminal LCK 3 $lck_x $lck_y

# Input and cross pairs: gate on top for A, at the bottom for B
set source_bar_y [expr {$switch_gate + 0.08 + 0.22 + 0.15}]
set pair_y [expr {$source_bar_y + 0.15 + 0.18 - 0.045}]
# Fingers in the order A B B A, the second of each pair mirrored, so that
# facing contact columns always carry the same net: a drain never sits beside
# the other output's drain or beside a second source column
proc pair_row {a b x y w} {
    global pair_fingers slot pair_l
    set fw [expr {$w / $pair_fingers}]
    set result {}
    set i 0
    foreach {side k mirrored} {A 0 0 B 0 1 B 1 0 A 1 1} {
        set xi [expr {$x + $i * $slot}]
        incr i
        # a gate contact on the other end moves the diffusion up by 0.19 um.
        # Source and drain get one via each instead of the generator's Metal2
        # over the whole contact column, which put about 0.35 fF more between
        # each cross drain and REGEN
        if {$side eq "A"} {
            set name ${a}_$k
            device $name $xi [expr {$y + 0.19}] sg13_lv_nmos w $fw l $pair_l nf 1 guard 0 \
                topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
        } else {
            set name ${b}_$k
            device $name $xi $y sg13_lv_nmos w $fw l $pair_l nf 1 guard 0 \
                topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
        }
        if {$mirrored} {
            select cell $name
            sideways
            select clear
        }
        lappend result $side $name
    }
    return $result
}
set input_row [pair_row MIP MIM $input_x $pair_y $MIP_w]
set cross_row [pair_row MXP MXM $cross_x $pair_y $MXP_w]

# Sources to TRACK and REGEN
foreach {switch row} [list MST $input_row MSR $cross_row] {
    set xs {}
    foreach {side name} $row {
        lassign [pin $name S] x y
        contact_via $x $y 0
        vstrap metal2 $x $y $source_bar_y
        lappend xs $x
    }
    set drains [lindex [dict get $rows $switch] 3]
    set link [lindex $drains [expr {[llength $drains] / 2}]]
    hstrap metal2 $source_bar_y [expr {min([lindex $xs 0], $link) - 0.1}] [expr {max([lindex $xs end], $link) + 0.1}]
    vstrap metal2 $link [lindex [dict get $rows $switch] 0] $source_bar_y
}

# Gate bars
proc gate_bar {row side} {
    set xs {}
    foreach {s name} $row {
        if {$s eq $side} {
            lassign [pin $name G] x y
            lappend xs $x
        }
    }
    return [list $y [lindex $xs 0] [lindex $xs end]]
}
lassign [gate_bar $input_row A] inp_y inp_x1 inp_x2
hstrap metal1 $inp_y 0.6 $inp_x2 0.105
via1 0.6 $inp_y
terminal INP 1 0.6 $inp_y
lassign [gate_bar $input_row B] inm_y inm_x1 inm_x2
hstrap metal1 $inm_y 1.7 $inm_x2 0.105
via1 1.7 $inm_y
terminal INM 2 1.7 $inm_y

# Output buses
lassign [gate_bar $cross_row A] xa_y xa_x1 xa_x2
lassign [gate_bar $cross_row B] xb_y xb_x1 xb_x2
set outm_y [expr {$xa_y + 0.105 + 0.18 + 0.15}]
# the output buses are spread apart to cut their mutual capacitance
set outp_y [expr {$outm_y + $bus_pitch}]
set stub_x [expr {$cross_x + $pair_width + 0.3}]
# The reset switch and RLM sit left of the OUTP bus, over OUTM's end
set reset_x [expr {$input_x + 0.99}]
set outm_drop [expr {$reset_x - 1.77}]
set outp_x1 [expr {min([lindex [pin [lindex $input_row 3] D] 0], $reset_x + 0.255) - 0.15}]
hstrap metal1 $outm_y $outm_drop [expr {$width - 0.5}] 0.09
# OUTP runs on Metal3, two layers above OUTM, which cuts the buses' mutual
# capacitance to about a quarter and takes OUTP further from the substrate
hstrap metal3 $outp_y $outp_x1 [expr {$width - 0.5}] 0.12

# Cross-coupled gates: A gates to OUTM, B gates to OUTP
hstrap metal1 $xa_y $xa_x1 [expr {$stub_x + 0.1}] 0.105
vstrap metal1 $stub_x $xa_y $outm_y
# the B gates join OUTP through the drain column of MXP_1 at the row's end
lassign [pin MXP_1 D] xb_tie xb_tie_y
hstrap metal1 $xb_y $xb_x1 $xb_tie 0.105
vstrap metal1 $xb_tie $xb_y $xb_tie_y

# Drains: MIP and MXM to OUTM, MIM and MXP to OUTP
foreach {row net_a net_b} [list $input_row $outm_y $outp_y $cross_row $outp_y $outm_y] {
    foreach {side name} $row {
        set bus [expr {$side eq "A" ? $net_a : $net_b}]
        lassign [pin $name D] x y
        contact_via $x $y 0
        vstrap metal2 $x $y $bus
        if {$bus == $outp_y} { via2 $x $bus } else { via1 $x $bus }
    }
}

# Reset switch and loads
set rlp_x [expr {$center + 3.3}]
set reset_y [expr {$outp_y + 0.15 + 0.18 + 0.92 - 0.84}]
# gate contacts at both ends: with one only, the ring's nSD cuts into the pSD enclosure
device MR [expr {$reset_x - 0.765}] $reset_y sg13_lv_pmos w $MR_w l $MR_l nf 1 guard 1 \
    topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
select cell MR
set reset_box [box values]
select clear
set reset_center [expr {([lindex $reset_box 1] + [lindex $reset_box 3]) / 2.0}]

# vias placed by hand keep the drain and source Metal2 clear of the gate's.
# The source drops onto the OUTP bus below. The drain runs left to RLM's
# head and comes down to OUTM beyond the OUTP bus's end, so that no OUTM wire
# runs down beside an OUTP riser
lassign [pin MR D] reset_dx
lassign [pin MR S] reset_sx
contact_via $reset_dx $reset_center
contact_via $reset_sx $reset_center
vstrap metal2 $reset_sx $reset_center $outp_y
via2 $reset_sx $outp_y
lassign [pin MR G] reset_gx reset_gy
set reset_gy [expr {max($reset_gy, 2 * $reset_center - $reset_gy)}]
# the gate contacts' Metal1 is grown to the minimum area
foreach y [list $reset_gy [expr {2 * $reset_center - $reset_gy}]] {
    rect metal1 [expr {$reset_gx - 0.22}] [expr {$y - 0.11}] [expr {$reset_gx + 0.22}] [expr {$y + 0.11}]
}
contact_via $reset_gx $reset_gy 0
set rstb_y [expr {$reset_center + 0.99 + 0.6}]
vstrap metal2 $reset_gx $reset_gy $rstb_y
terminal RSTB 5 $reset_gx $rstb_y

set load_y [expr {$outp_y + 0.75}]
device RLM [expr {$outm_drop - $RLP_w / 2}] $load_y rppd w $RLP_w l $RLP_l bar 0 guard 0
device RLP [expr {$rlp_x - $RLP_w / 2}] $load_y rppd w $RLP_w l $RLP_l bar 0 guard 0
set rlm_head [lindex [pin RLM R2] 1]
hstrap metal2 $reset_center $outm_drop $reset_dx 0.105
# the riser covers the resistor head's Metal2 frame, 0.36 um wide
rect metal2 [expr {$outm_drop - 0.18}] [expr {$rlm_head - 0.06}] [expr {$outm_drop + 0.18}] [expr {$reset_center + 0.105}]
vstrap metal2 $outm_drop $reset_center $outm_y
via1 $outm_drop $outm_y
lassign [pin RLP R2] x y
vstrap metal2 $x $y $outp_y
via2 $x $outp_y
# the VDD rail covers the upper resistor heads
set vdd_y [expr {[lindex [pin RLP R1] 1] - 0.15}]

# Output pads
set out_x [expr {$width - 0.5}]
# the slice lands its own Via2 on the OUTP pad, so the cell's sits 0.6 um in
via2 [expr {$out_x - 0.6}] $outp_y
hstrap metal2 $outp_y [expr {$out_x - 0.6}] $out_x 0.15
terminal OUTP 7 $out_x [expr {$outp_y + 0.1}]
via1 $out_x $outm_y
terminal OUTM 8 $out_x [expr {$outm_y - 0.1}]

# VDD rail and the reset switch's well tie
rect metal1 0 $vdd_y $width [expr {$vdd_y + $rail_h}]
rect metal2 0 $vdd_y $width [expr {$vdd_y + $rail_h}]
# no rail via beside a resistor head's own
for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
    if {abs($x - $outm_drop) < 0.5 || abs($x - $rlp_x) < 0.5} { continue }
    via1 $x [expr {$vdd_y + $rail_h / 2}]
}
set tie_x [expr {$reset_x - 0.745}]
vstrap metal1 $tie_x [expr {$reset_center + 0.8}] [expr {$vdd_y + 0.1}]
terminal VDD 9 [expr {$width - 1.0}] [expr {$vdd_y + $rail_h / 2}]
terminal VSS 10 [expr {$width - 1.0}] [expr {$rail_h / 2}]

select top cell
writeall force
gds write $cell
exec python3 ../../layout/extblock.py $cell.gds
quit -noprompt
