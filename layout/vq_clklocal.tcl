# vq_clklocal layout: local clock buffers and reset pulse of the comparator slice

# Pad centres in the cell's own um (cell box WIDTH x HEIGHT, see the log)
#   CLKT on the left edge, LCKB and RSTB on the right edge
#   VDD and VSS near the right end of the rails, which span the full width

# Device sizes (schematic vq_clklocal); nf is the finger count drawn
set MNL_w 3.0;    set MNL_l 0.13;    set MNL_nf 2
set MPL_w 2.0;    set MPL_l 0.13;    set MPL_nf 2
set MNR1_w 0.3;   set MNR1_l 0.5;    set MNR1_nf 1
set MPR1_w 0.6;   set MPR1_l 0.13;   set MPR1_nf 1
set MNRA_w 1.5;   set MNRA_l 0.13;   set MNRA_nf 2
set MNRB_w 1.5;   set MNRB_l 0.13;   set MNRB_nf 2
set MPRA_w 0.6;   set MPRA_l 0.13;   set MPRA_nf 1
set MPRB_w 0.6;   set MPRB_l 0.13;   set MPRB_nf 1

# Netlist: drain gate source
array set terminals {
    MNL {LCKB CLKT VSS}        MPL {LCKB CLKT VDD}
    MNR1 {DELAYED LCKB VSS}    MPR1 {DELAYED LCKB VDD}
    MNRA {RSTB LCKB NANDMID}   MPRA {RSTB LCKB VDD}
    MNRB {NANDMID DELAYED VSS} MPRB {RSTB DELAYED VDD}
}

# Floor plan: columns of {nmos pmos} or {| NET} for a riser
set columns {
    {MNL MPL} {| LCKB} {MNR1 MPR1} {| DELAYED} {MNRB MPRB} {MNRA MPRA} {| RSTB}
}
# track of each net in the channels below, between and above the rows
array set tracks {
    bottom {LCKB 0 DELAYED 1 NANDMID 0 RSTB 1}
    middle {CLKT 0 DELAYED 0 LCKB 1}
    top    {LCKB 0 DELAYED 1 RSTB 0}
}
# pads: name, order, channel, x
set pads {CLKT 1 middle 0.5  LCKB 2 middle right0  RSTB 3 top right0}

set cell vq_clklocal
set left_margin 1.1
set right_margin 0.9
set riser_gap 0.62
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

# nmos gates on top, pmos gates at the bottom, both facing the middle channel
proc device {name} {
    global cell
    set kind [expr {[string index $name 1] eq "N" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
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

# Under 0.5 um a finger's own drain and source vias come too close to its gate
# contact, so their vias are drawn outside the diffusion, away from the gate.
proc narrow {name} {
    return [expr {[set ::${name}_w] / [set ::${name}_nf] < 0.5}]
}
set offset 0.3

# Devices
set heights {}
foreach column $columns {
    if {[lindex $column 0] eq "|"} continue
    foreach name $column {
        device $name
        lassign [bounds $name] x1 y1 x2 y2
        set size($name) [list [expr {$x2 - $x1}] [expr {$y2 - $y1 + ([narrow $name] ? $offset : 0)}]]
    }
}

proc row_height {index} {
    set height 0
    foreach column $::columns {
        if {[lindex $column 0] ne "|"} {
            set height [expr {max($height, [lindex $::size([lindex $column $index]) 1])}]
        }
    }
    return $height
}
set clear 0.35
set base(bottom) [expr {$rail + $clear + 0.05}]
set nmos_y [expr {$base(bottom) + [channel_height bottom] + $clear}]
set base(middle) [expr {$nmos_y + [row_height 0] + $clear}]
set pmos_y [expr {$base(middle) + [channel_height middle] + $clear}]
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
    set span [expr {max([lindex $size([lindex $column 0]) 0], [lindex $size([lindex $column 1]) 0])}]
    foreach name $column row_y [list $nmos_y $pmos_y] {
        if {[narrow $name] && $row_y == $nmos_y} { set row_y [expr {$row_y + $offset}] }
        select cell $name
        move to [snap [expr {$x + ($span - [lindex $size($name) 0]) / 2}]] [snap $row_y]
        select clear
    }
    set x [expr {$x + $span}]
    set previous device
}
set width [expr {$x + $right_margin}]
set right0 [expr {$width - 0.45}]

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
        lassign $terminals($name) drain gate source
        foreach stripe [stripes $name] {
            lassign $stripe kind x y
            if {[narrow $name]} {
                set outer [expr {$y + ($channel eq "bottom" ? -$offset : $offset)}]
                rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $outer
                via1 $x $outer
                set y $outer
            }
            set net [expr {$kind eq "D" ? $drain : $source}]
            if {$net in {VSS VDD}} {
                vstrap metal2 $x $y $rail_y
            } else {
                reach $channel $net $x $y
            }
        }
        reach middle $gate {*}[pin $name G]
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
    set x [expr {[string is double $place] ? $place : [set $place]}]
    reach $channel $net $x [track_y $channel $net]
    terminal $net $order $x [track_y $channel $net]
}
terminal VDD 4 [expr {$width - 1.0}] [expr {$vdd_y + $rail / 2}]
terminal VSS 5 [expr {$width - 1.0}] [expr {$rail / 2}]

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
