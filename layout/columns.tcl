# Helpers of the cells drawn as device columns wired in channels (vq_c2c,
# vq_clklocal); they read the script's own rows, channels and tracks

proc via1 {x y} {
    set x [snap $x]
    set y [snap $y]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vstrap {layer x y1 y2} {
    set x [snap $x]
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.1}]
}

proc hstrap {layer y x1 x2} {
    set y [snap $y]
    rect $layer [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.1}]
}

proc terminal {name order x y {half 0.4}} {
    rect metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    label $name c metal2
    select area label
    port make $order
    select clear
    puts [format "pad %-5s %6.2f %6.2f" $name $x $y]
}

# findlabel leaves a box one internal unit wide whose lower left is the label
proc pin {name label} {
    units internal
    box -100 -100 -100 -100
    findlabel $name/$label
    lassign [box values] x y
    units microns
    if {$x == -100} { error "no terminal $label on $name" }
    return [list [snap [expr {$x * 0.005}]] [snap [expr {$y * 0.005}]]]
}

proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

# drain and source contacts of a placed device, left to right
proc stripes {name} {
    set nf [set ::${name}_nf]
    if {$nf == 1} {
        return [list [concat D [pin $name D]] [concat S [pin $name S]]]
    }
    lassign [pin $name D0] x0 y
    set pitch [expr {[lindex [pin $name S1] 0] - $x0}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [list [expr {$i % 2 ? "S" : "D"}] [expr {$x0 + $i * $pitch}] $y]
    }
    return $result
}

# Vertical plan
proc channel_height {channel} {
    set top 0
    foreach {net index} $::tracks($channel) { set top [expr {max($top, $index)}] }
    return [expr {$top * $::track_pitch}]
}

# Stubs from every terminal to its track or rail
proc track_y {channel net} {
    return [expr {$::base($channel) + [dict get $::tracks($channel) $net] * $::track_pitch}]
}

# a stub that lands next to another via of its track joins that via on Metal2
proc reach {channel net x y} {
    set ty [track_y $channel $net]
    vstrap metal2 $x $y $ty
    set key $channel,$net
    if {[info exists ::reached($key)]} {
        foreach other $::reached($key) {
            if {abs($other - $x) < 0.5} {
                rect metal2 [expr {min($x, $other) - 0.15}] [expr {$ty - 0.15}] [expr {max($x, $other) + 0.15}] [expr {$ty + 0.15}]
                return
            }
        }
    }
    via1 $x $ty
    lappend ::reached($key) $x
}
