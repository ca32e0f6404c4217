# Coordinates go to Magic rounded to its 5 nm grid, as sums of decimals drift off it.
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc setbox {x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# Tap strip: contact region x1..x2, y1..y2 (0.17 um across), diffusion 0.12 around it
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect $cont $x1 $y1 $x2 $y2
    rect locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
}
