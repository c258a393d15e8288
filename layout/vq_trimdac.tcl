# vq_trimdac: binary-weighted trim current DAC of the comparator slice

# Pad centres in the cell's own um (cell box 30.0 x 16.0)
#   T0    2.33 15.60     T1   6.53 15.60     T2  10.73 15.60     T3  14.93 15.60
#   OUTP 29.20  8.50     OUTM 29.20  9.60    VBT  0.80  3.24
#   VDD  29.20 15.60     VSS 29.20  0.40     (rails span the full width)

# Device sizes (schematic vq_trimdac); MSMk matches MSPk, MNIk matches MPIk
set MU_w 0.5
set MU_l 4.0
set MSP0_w 0.15
set MSP1_w 0.3
set MSP2_w 0.6
set MSP3_w 1.2
set MSP_l 0.13
set MPI_w 0.3
set MPI_l 0.13
set MNI_w 0.3
set MNI_l 0.13
set MPD_w 1.065
set MPD_l 0.5
set MPP_w 4.0
set MPP_l 0.5

# Common-centroid unit row with a dummy at each end: D dummy, R reference (PREF), 0 to 3 bit groups
set row_order {D R 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 R D}

# Floor plan
set cell vq_trimdac
set width 30.0
set height 16.0
set rail 0.8
set unit_pitch 1.4
set unit_span [expr {($MU_w + 0.55) + ([llength $row_order] - 1) * $unit_pitch}]
set x_row [expr {round(($width - $unit_span) / 2 * 10) / 10.0}]
set y_row [expr {$rail + 0.1}]
set pad_left 0.8
set pad_right [expr {$width - 0.8}]
set pad_top [expr {$height - 0.4}]

# Metal2 tracks above the unit row
set track(PREF) 5.95
set track(N3) 6.45
set track(N2) 6.95
set track(N1) 7.45
set track(N0) 7.95
set y_outp 8.5
set y_local_vss 9.05
set y_outm 9.6

# Switch and inverter rows
set y_gate 11.5
set y_nvia [expr {$y_gate + 0.35}]
set y_bar [expr {$y_gate + 0.8}]
set y_pvia [expr {$y_bar + 0.5}]
set y_pgate [expr {$y_pvia + 0.35}]
set y_mirror_gate [expr {$height - $rail - 0.4}]
set y_well [expr {$y_pgate - 0.3}]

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

proc hwire {layer y x1 x2 {half 0.13}} {
    rect $layer [expr {min($x1, $x2) - 0.13}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $half}]
}

# Metal1 drop from a terminal onto a Metal2 track, stopping at the
# terminal so as to keep clear of the gate contact beyond it
proc drop {x y track} {
    set y_end [expr {$track < $y ? $track - 0.15 : $track + 0.15}]
    rect metal1 [expr {$x - 0.13}] $y_end [expr {$x + 0.13}] $y
    via $x $track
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

# Terminal label centre of an instance, in cell coordinates
proc pin {name terminal} {
    box -100 -100 -100 -100
    findlabel $name/$terminal
    lassign [box values] x y
    return [list [snap $x] [snap $y]]
}

# Generate a device and rename its cell after the instance
proc generate {name kind args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    set child [instance list celldef $name]
    cellname rename $child ${::top}_$name
    load $::top
    select top cell
}

# Device with its gate contact label at (x, y)
proc device {name kind x y args} {
    generate $name $kind {*}$args
    lassign [pin $name G] gx gy
    select cell $name
    lassign [box values] x1 y1
    move to [snap [expr {$x1 + $x - $gx}]] [snap [expr {$y1 + $y - $gy}]]
    select clear
}

set opts {guard 0 viasrc 0 viadrn 0 viagate 0}

# Supply rails and taps
rect metal1 0 0 $width $rail
rect metal2 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height
for {set x 0.6} {$x < $width - 0.4} {set x [expr {$x + 1.0}]} {
    rect via1 [expr {$x - 0.1}] [expr {$rail / 2 - 0.1}] [expr {$x + 0.1}] [expr {$rail / 2 + 0.1}]
}
rect psubdiff 0.3 0.25 [expr {$width - 0.3}] 0.55
rect psc 0.4 0.32 [expr {$width - 0.4}] 0.48
rect nsubdiff 0.3 [expr {$height - 0.65}] [expr {$width - 0.3}] [expr {$height - 0.35}]
rect nsc 0.4 [expr {$height - 0.58}] [expr {$width - 0.4}] [expr {$height - 0.42}]

# Unit row, turned so that the 4 um channel runs vertically: source at the
# bottom, drain at the top, gate contact strip on the right
set unit_count 0
set stubs {}
for {set i 0} {$i < [llength $row_order]} {incr i} {
    set role [lindex $row_order $i]
    switch $role {
        D { set name dummy_$i }
        R { set name MUR$unit_count; incr unit_count }
        default {
            if {![info exists group_count($role)]} { set group_count($role) 0 }
            set name MU${role}_[incr group_count($role)]
        }
    }
    generate $name sg13_lv_nmos w $MU_w l $MU_l nf 1 topc 1 botc 0 {*}$opts
    select cell $name
    rotate 90
    move to [snap [expr {$x_row + $i * $unit_pitch}]] $y_row
    select clear
    lassign [pin $name S] xs ys
    lassign [pin $name D] xd yd
    lassign [pin $name G] xg yg
    if {$role eq "D"} {
        # Dummy: gate, source and drain on one Metal1 plate down to VSS
        rect metal1 [expr {$xs - 0.18}] [expr {$rail - 0.1}] [expr {$xg + 0.08}] [expr {$yd + 0.13}]
        continue
    }
    rect metal1 [expr {$xs - 0.18}] [expr {$rail - 0.1}] [expr {$xs + 0.18}] $ys
    set net [expr {$role eq "R" ? "PREF" : "N$role"}]
    drop $xd $yd $track($net)
    lappend reach($net) $xd
    lappend gates $xg
}
set y_vbt [snap $yg]

# Unit gate bar; the dummies stay off it
set gates [lsort -real $gates]
hwire metal1 $y_vbt [lindex $gates 0] [lindex $gates end] 0.1
via [lindex $gates 0] $y_vbt
hwire metal2 $y_vbt $pad_left [lindex $gates 0]
pad VBT 7 $pad_left $y_vbt 0

# Bit columns: inverter, then MSPk and MSMk with their shared Nk contacts
# around a gap between unit drain stubs
proc gap {j} { return [expr {$::x_row + 0.43 + ($j + 0.5) * $::unit_pitch}] }
set local_vss_end 0
foreach k {0 1 2 3} {
    set g [gap [expr {1 + 3 * $k}]]
    set c0 [expr {$g - 2.1}]
    set c1 [expr {$g - 0.6}]
    set c2 [expr {$g + 0.6}]
    set w [set MSP${k}_w]
    device MNI$k sg13_lv_nmos $c0 $y_gate w $MNI_w l $MNI_l nf 1 topc 1 botc 0 {*}$opts
    device MPI$k sg13_lv_pmos $c0 $y_pgate w $MPI_w l $MPI_l nf 1 topc 0 botc 1 {*}$opts
    device MSP$k sg13_lv_nmos $c1 $y_gate w $w l $MSP_l nf 1 topc 1 botc 0 {*}$opts
    device MSM$k sg13_lv_nmos $c2 $y_gate w $w l $MSP_l nf 1 topc 1 botc 0 {*}$opts

    # Tk from the top pad to both inverter gates and MSPk. The vias sit
    # off the gate contacts, which lie too close to the diffusion contacts.
    vwire metal2 $c0 $y_nvia $pad_top
    foreach {x y_contact y_via} [list $c0 $y_gate $y_nvia $c1 $y_gate $y_nvia $c0 $y_pgate $y_pvia] {
        rect metal1 [expr {$x - 0.13}] $y_contact [expr {$x + 0.13}] $y_via
        via $x $y_via
    }
    hwire metal2 $y_nvia $c0 $c1
    pad T$k [expr {$k + 1}] $c0 $pad_top 0

    # TkB: inverter output jogs clear of the gate contacts, then to MSMk
    set xb [expr {$c0 + 0.65}]
    lassign [pin MNI$k S] xn yn
    lassign [pin MPI$k S] xp yp
    hwire metal1 $yn $xn $xb 0.09
    hwire metal1 $yp $xp $xb 0.09
    vwire metal1 $xb $yn $yp 0.13
    hwire metal1 $y_bar $xb $c2 0.1
    rect metal1 [expr {$c2 - 0.1}] $y_gate [expr {$c2 + 0.1}] [expr {$y_bar + 0.1}]

    # Inverter supplies
    lassign [pin MPI$k D] x y
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$height - $rail + 0.1}]
    lassign [pin MNI$k D] x y
    drop $x $y $y_local_vss
    set local_vss_end $x

    # Switch outputs and the shared Nk node
    lassign [pin MSP$k D] x y
    drop $x $y $y_outp
    if {$k == 0} { set out_start $x }
    lassign [pin MSM$k S] x y
    drop $x $y $y_outm
    lassign [pin MSP$k S] xa y
    lassign [pin MSM$k D] xm y
    set half [expr {max($w / 2 - 0.07, 0.08)}]
    rect metal1 $xa [expr {$y - $half}] $xm [expr {$y + $half}]
    drop $g $y $track(N$k)
    lappend reach(N$k) $g
}

# Local VSS for the inverters, tied to the rail along the left edge
set x_tie 0.45
rect metal1 [expr {$x_tie - 0.15}] [expr {$rail - 0.1}] [expr {$x_tie + 0.15}] $y_local_vss
via $x_tie $y_local_vss
hwire metal2 $y_local_vss $x_tie $local_vss_end

# Mirror: MPD diode and the output sources MPP and MPM, gates joined on top
set x_diode [expr {[gap 13] + 0.44}]
set mirror {MPP -2.0 MPD 0.0 MPM 2.0}
foreach {name offset} $mirror {
    set w [expr {$name eq "MPD" ? $MPD_w : $MPP_w}]
    set l [expr {$name eq "MPD" ? $MPD_l : $MPP_l}]
    device $name sg13_lv_pmos [expr {$x_diode + $offset}] $y_mirror_gate w $w l $l nf 1 topc 1 botc 0 {*}$opts
    lassign [pin $name S] x y
    set y_via [expr {$y_mirror_gate - 0.6}]
    via $x $y_via
    vwire metal2 $x $y_via [expr {$height - $rail / 2}]
    via $x [expr {$height - $rail / 2}]
}
lassign [pin MPP G] x1 y
lassign [pin MPM G] x2 y
hwire metal1 $y_mirror_gate $x1 $x2 0.08
lassign [pin MPD D] x y
rect metal1 [expr {$x - 0.13}] [expr {$y_mirror_gate - 0.6}] $x_diode [expr {$y_mirror_gate + 0.08}]
drop $x $y $track(PREF)
lappend reach(PREF) $x
lassign [pin MPP D] x y
drop $x $y $y_outp
lassign [pin MPM D] x y
drop $x $y $y_outm

# Wells
set x_well [expr {$x_diode - 2.0 - 0.44 - 0.7}]
rect nwell 0 $y_well $width $height
rect nwell $x_well [expr {$y_mirror_gate - 0.22 - $MPP_w - 0.4}] $width $y_well

# Tracks
foreach net {PREF N0 N1 N2 N3} {
    set xs [lsort -real $reach($net)]
    hwire metal2 $track($net) [lindex $xs 0] [lindex $xs end]
}
hwire metal2 $y_outp $out_start $pad_right
hwire metal2 $y_outm $out_start $pad_right

# Ports
pad OUTP 5 $pad_right $y_outp 0
pad OUTM 6 $pad_right $y_outm 0
via $pad_right $pad_top
pad VDD 8 $pad_right $pad_top 0
pad VSS 9 $pad_right [expr {$rail / 2}] 0

select top cell
cellname delete (UNNAMED)
writeall force
gds write $top.gds
quit -noprompt
