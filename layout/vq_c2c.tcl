# vq_c2c layout: clocked converter from the latch outputs to a full-swing D

# Pad centres in the cell's own um (cell box WIDTH x HEIGHT, see the log)
#   INP and INM just above the gates of MIP and MIM, 1.8 um apart in
#   height like the latch's outputs
#   CLKT on the left edge below them, D on the right edge
#   VDD and VSS near the right end of the rails, which span the full width

# Device sizes (schematic vq_c2c); nf is the finger count drawn
set MIP_w 1.0;   set MIP_l 0.13;   set MIP_nf 1
set MIM_w 1.0;   set MIM_l 0.13;   set MIM_nf 1
set MT_w 1.0;    set MT_l 0.13;    set MT_nf 1
set MPRP_w 0.5;  set MPRP_l 0.13;  set MPRP_nf 1
set MPRQ_w 0.5;  set MPRQ_l 0.13;  set MPRQ_nf 1
set MPXP_w 1.0;  set MPXP_l 0.13;  set MPXP_nf 1
set MPXM_w 1.0;  set MPXM_l 0.13;  set MPXM_nf 1
set MPD_w 2.5;   set MPD_l 0.13;   set MPD_nf 2
set MPI_w 2.0;   set MPI_l 0.13;   set MPI_nf 2
set MNI_w 0.3;   set MNI_l 0.13;   set MNI_nf 1
set MPQL_w 0.5;  set MPQL_l 0.13;  set MPQL_nf 1
set MND_w 3.0;   set MND_l 0.13;   set MND_nf 2
set MNKD_w 0.3;  set MNKD_l 0.13;  set MNKD_nf 1
set MPKD_w 0.6;  set MPKD_l 0.13;  set MPKD_nf 1
set MPKF_w 1.0;  set MPKF_l 0.13;  set MPKF_nf 1
set MPKE_w 1.0;  set MPKE_l 0.13;  set MPKE_nf 1
set MNKF_w 0.5;  set MNKF_l 0.13;  set MNKF_nf 1
set MNKE_w 0.5;  set MNKE_l 0.13;  set MNKE_nf 1

# Netlist: drain gate source
array set terminals {
    MIP {P INP T}             MIM {Q INM T}       MT {T CLKT VSS}
    MPRP {P CLKT VDD}         MPRQ {Q CLKT VDD}
    MPXP {P Q VDD}            MPXM {Q P VDD}
    MPD {D P VDD}             MPI {QB Q VDD}      MNI {QB Q VSS}
    MPQL {VDD Q VDD}          MND {D QB VSS}
    MNKD {DK D VSS}           MPKD {DK D VDD}
    MPKF {D DK KP}            MPKE {KP QB VDD}
    MNKF {D DK KN}            MNKE {KN P VSS}
}

# Floor plan: columns of {nmos pmos} ("-" for none) or {| NET} for a riser.
# Every column's two devices share their gate net. The clock rises past the
# tail switch, clear of the input gates.
set columns {
    {MIM -} {MIP -} {MT MPRP} {| CLKT} {- MPRQ} {| P} {MNKE MPXM} {- MPD} {| Q}
    {MNI MPXP} {- MPI} {- MPQL} {| QB} {MND MPKE} {MNKF MPKF} {MNKD MPKD} {| DK} {| D}
}
# track of each net in the channels below, between and above the rows
array set tracks {
    bottom {P 0 T 1 CLKT 2 Q 3 KN 1 QB 2 D 0 DK 1}
    middle {CLKT 0 P 0 Q 1 QB 2 DK 0 D 1}
    top    {P 0 Q 1 D 2 QB 0 KP 1 DK 0}
}
# pads on track ends: name, order, channel, x
set pads {CLKT 3 bottom 0.3}
# Input pads (ports 1 and 2) stand just clear of their device's drain and
# source Metal2. MIP stands higher than the row, as high above MIM as the
# latch's OUTP above OUTM, so that neither input needs a stub up to its pad;
# its drain and source reach down further instead.
set inputs {INP 0.3 INM 0.3}
set lift(MIP) 1.8
# MIP is mirrored so that the two tails meet and P stays away from INM
set mirrored(MIP) 1

set cell vq_c2c
set left_margin 0.7
set riser_gap 0.64
set device_gap 0.3
set track_pitch 0.48
set rail 0.8

cd build/layout
foreach old [glob -nocomplain $cell.mag ${cell}_*.mag] { file delete -force $old }
load $cell
select top cell
units microns
snap internal
drc off

# Drawing helpers
source ../../layout/draw.tcl
source ../../layout/columns.tcl

# Metal2 kept to the via's width, clear of a riser beside the device
proc narrow_via {x y} {
    set x [snap $x]
    set y [snap $y]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# nmos gates on top, pmos gates at the bottom, both facing the middle channel
proc device {name kind} {
    global cell
    set contacts [expr {$kind eq "sg13_lv_nmos" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    if {[narrow $name]} { lappend contacts viasrc 0 viadrn 0 }
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name w [expr {[set ::${name}_w] / [set ::${name}_nf]}] \
        l [set ::${name}_l] nf [set ::${name}_nf] guard 0 conn_gates 1 {*}$contacts
    # generated names are shared by every cell drawn in the same folder
    cellname rename [instance list celldef $name] ${cell}_$name
    load $cell
    select top cell
}

# Up to 0.5 um a finger's own drain and source vias come too close to its gate
# contact, so their vias are drawn outside the diffusion, away from the gate.
proc narrow {name} {
    return [expr {[set ::${name}_w] / [set ::${name}_nf] < 0.55}]
}
set offset 0.4

# Devices
set heights {}
foreach column $columns {
    if {[lindex $column 0] eq "|"} continue
    foreach name $column kind {sg13_lv_nmos sg13_lv_pmos} {
        if {$name eq "-"} continue
        device $name $kind
        lassign [bounds $name] x1 y1 x2 y2
        set extra [expr {[narrow $name] ? $offset : 0}]
        set size($name) [list [expr {$x2 - $x1}] [expr {$y2 - $y1 + $extra}]]
        # a pmos's own well overlaps its neighbour's inside the common well
        set footprint($name) [expr {$x2 - $x1 - ($kind eq "sg13_lv_pmos" ? 0.62 : 0)}]
    }
}

proc row_height {index} {
    set height 0
    foreach column $::columns {
        set name [lindex $column $index]
        if {[info exists ::size($name)]} {
            set height [expr {max($height, [lindex $::size($name) 1])}]
        }
    }
    return $height
}
set clear 0.35
set base(bottom) [expr {$rail + $clear + 0.05}]
set nmos_y [expr {$base(bottom) + [channel_height bottom] + $clear}]
set base(middle) [expr {$nmos_y + [row_height 0] + $clear}]
# a little more room above the middle channel, where the pmos gate pads hang low
set pmos_y [expr {$base(middle) + [channel_height middle] + $clear + 0.1}]
set base(top) [expr {$pmos_y + [row_height 1] + $clear}]
set vdd_y [expr {$base(top) + [channel_height top] + $clear + 0.05}]
set height [expr {$vdd_y + $rail}]

# Horizontal plan
set x $left_margin
set previous ""
foreach column $columns {
    if {[lindex $column 0] eq "|"} {
        set riser([lindex $column 1]) [expr {$x + $riser_gap / 2}]
        set x [expr {$x + $riser_gap}]
        set previous riser
        continue
    }
    if {$previous eq "device"} { set x [expr {$x + $device_gap}] }
    set span 0
    foreach name $column {
        if {$name ne "-"} { set span [expr {max($span, $footprint($name))}] }
    }
    foreach name $column row_y [list $nmos_y $pmos_y] {
        if {$name eq "-"} continue
        if {[narrow $name] && $row_y == $nmos_y} { set row_y [expr {$row_y + $offset}] }
        if {[info exists lift($name)]} { set row_y [expr {$row_y + $lift($name)}] }
        select cell $name
        move to [snap [expr {$x + ($span - [lindex $size($name) 0]) / 2}]] [snap $row_y]
        if {[info exists mirrored($name)]} { sideways }
        select clear
    }
    set x [expr {$x + $span}]
    set previous device
}
# the last riser moves out to carry the D pad at the right edge
set riser(D) [expr {$x + 0.15}]
set width [expr {$riser(D) + 0.5}]

# Rails with substrate and well ties
rect metal1 0 0 $width $rail
rect metal2 0 0 $width $rail
rect psubdiff 0.3 0.15 [expr {$width - 0.3}] 0.65
rect psubdiffcont 0.4 0.25 [expr {$width - 0.4}] 0.55
rect metal1 0 $vdd_y $width $height
rect metal2 0 $vdd_y $width $height
rect nwell 0 [expr {$pmos_y - 0.1}] $width $height
# the tie sits low in the rail for the well's enclosure at the top edge
rect nsubdiff 0.3 [expr {$vdd_y + 0.1}] [expr {$width - 0.3}] [expr {$vdd_y + 0.54}]
rect nsubdiffcont 0.4 [expr {$vdd_y + 0.17}] [expr {$width - 0.4}] [expr {$vdd_y + 0.47}]
for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
    via1 $x [expr {$rail / 2}]
    via1 $x [expr {$vdd_y + $rail / 2}]
}

foreach column $columns {
    if {[lindex $column 0] eq "|"} continue
    foreach name $column channel {bottom top} rail_y [list [expr {$rail / 2}] [expr {$vdd_y + $rail / 2}]] {
        if {$name eq "-"} continue
        lassign $terminals($name) drain gate source
        foreach stripe [stripes $name] {
            lassign $stripe kind x y
            if {[narrow $name]} {
                set outer [expr {$y + ($channel eq "bottom" ? -$offset : $offset)}]
                rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $outer
                narrow_via $x $outer
                set y $outer
            }
            set net [expr {$kind eq "D" ? $drain : $source}]
            if {$net in {VSS VDD}} {
                vstrap metal2 $x $y $rail_y
            } else {
                reach $channel $net $x $y
            }
        }
        if {[dict exists $inputs $gate]} {
            set gate_pin($gate) [pin $name G]
        } else {
            reach middle $gate {*}[pin $name G]
        }
    }
}

# Risers between channels
foreach net [array names riser] {
    foreach channel {bottom middle top} {
        if {[dict exists $tracks($channel) $net]} { reach $channel $net $riser($net) [track_y $channel $net] }
    }
    set ys {}
    foreach channel {bottom middle top} {
        if {[dict exists $tracks($channel) $net]} { lappend ys [track_y $channel $net] }
    }
    vstrap metal2 $riser($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Pads on the track ends
foreach {net order channel place} $pads {
    reach $channel $net $place [track_y $channel $net]
    terminal $net $order $place [track_y $channel $net] 0.2
}
# The latch's outputs land on the input gates' own Metal2 from above, with
# no track, to keep the latch's load small.
foreach {net rise} $inputs order {1 2} {
    lassign $gate_pin($net) x y
    vstrap metal2 $x $y [expr {$y + $rise}]
    terminal $net $order $x [expr {$y + $rise}] 0.2
}
terminal D 4 $riser(D) [track_y middle D]
terminal VDD 5 [expr {$width - 1.0}] [expr {$vdd_y + $rail / 2}]
terminal VSS 6 [expr {$width - 1.0}] [expr {$rail / 2}]

# Tracks
foreach key [array names reached] {
    lassign [split $key ,] channel net
    set xs $reached($key)
    hstrap metal1 [track_y $channel $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

puts [format "size %.2f x %.2f" $width $height]
select top cell
writeall force
gds write $cell.gds
quit -noprompt
