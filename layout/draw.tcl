# Drawing helpers shared by the layout scripts (coordinates in um, 5 nm grid)

proc snap {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
