# drawing procedures shared by the cell scripts; coordinates in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via with 0.05 um of metal around the cut region
proc via {cut x y} {
    set lower [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $cut]
    set upper [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $cut]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# 1 um tap strip with its contact row and m1
proc tap {kind x1 x2 y1} {
    set y2 [expr {$y1 + 1.0}]
    rect [dict get {p hvpsd n hvnsd} $kind] $x1 $y1 $x2 $y2
    rect [dict get {p hvpsc n hvnsc} $kind] [expr {$x1 + 0.3}] [expr {$y1 + 0.42}] [expr {$x2 - 0.3}] [expr {$y2 - 0.42}]
    rect m1 [expr {$x1 + 0.25}] [expr {$y1 + 0.37}] [expr {$x2 - 0.25}] [expr {$y2 - 0.37}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# an internal net's name: a label that is no port, so that the extracted netlist
# keeps the schematic's name for it
proc name {net layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
}
