# ==============================================================================
#  paint.tcl  Painting procs shared by the drawn-core scripts
# ==============================================================================
# Coordinates are in microns. Magic cuts the painted via areas into arrays at
# GDS output, with a border of only 5 nm on the lower levels, so the via proc
# paints both metals 50 nm larger than the via area. TopVia1 gets a 0.1 um
# border, and topmetal1 must enclose it by 0.42 um, hence its 0.35 um margin.

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# ------------------------------------------------------------------------------
#  Vias
# ------------------------------------------------------------------------------

# Metal below and above each via layer, and the margin of each
array set via_metals {
    via1 {metal1 0.05 metal2 0.05}
    via2 {metal2 0.05 metal3 0.05}
    via3 {metal3 0.05 metal4 0.05}
    via4 {metal4 0.05 metal5 0.05}
    via5 {metal5 0.05 metal6 0.35}
    via6 {metal6 0.0  metal7 0.0}
}

proc via {layer x1 y1 x2 y2} {
    global via_metals
    foreach {metal margin} $via_metals($layer) {
        rect $metal [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Vias from metal level `from` up to level `to` over one area
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x1 $y1 $x2 $y2
    }
}

# ------------------------------------------------------------------------------
#  Substrate tap, pins and placement
# ------------------------------------------------------------------------------

# psubdiff with its contact 0.2 um inside, which also paints metal1
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Place a cell read from GDS with its origin at (x, y)
proc place {cell x y {orientation ""}} {
    getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]
}
