# ==============================================================================
#  rigel_output_stage.tcl  Layout of the output stage
# ==============================================================================

source [file join [file dirname [info script]] paint.tcl]

units microns
gds readonly true
gds read build/layout/rigel_devices.gds
load rigel_output_stage -silent

# ------------------------------------------------------------------------------
#  Floor plan
# ------------------------------------------------------------------------------
# The npn row sits on y = 0 with the collector buses above it and the base
# buses, tail bus, limiter and bypass capacitors below. The driver is on the
# left, the balun on top and the bias below.

set row     {QP QN QP QN QP QN QD QN QP QN QP QN QP}
set gap     0.35
set nx      {QP 5 QN 5 QD 3}

set base_p  {-3.4 -2.2}
set base_n  {-5.8 -4.6}
set coln    {6.0 12.0}
set colp    {14.0 20.0}
set tail    {-14.0 -7.5}
set top     28.0
set bottom  -116.0
set left    -56.0

# ------------------------------------------------------------------------------
#  Common-centroid row
# ------------------------------------------------------------------------------

set x 0.0
set origins {}
foreach name $row {
    set n [dict get $nx $name]
    set origin [expr {$x + 3.35}]
    place npn13g2_nx$n $origin 0
    lappend origins $origin
    set x [expr {$origin + 1.85 * ($n - 1) + 3.35 + $gap}]
}
set right [expr {$x - $gap}]
set centre [expr {$right / 2}]

# Collector risers and emitter straps are two 2 um strips per device, placed
# symmetrically about its centre, to keep the overlap with the other net's
# bus small.
foreach name $row origin $origins {
    set n [dict get $nx $name]
    set e1 [expr {$origin - 0.925}]
    set e2 [expr {$origin + 1.85 * ($n - 1) + 0.925}]
    set c  [expr {($e1 + $e2) / 2}]
    if {$name eq "QD"} {
        set strips [list [expr {$e1 + 0.05}] [expr {$c - 0.6}] [expr {$c + 0.6}] [expr {$e2 - 0.05}]]
    } else {
        set strips [list [expr {$c - 3.5}] [expr {$c - 1.5}] [expr {$c + 1.5}] [expr {$c + 3.5}]]
    }

    # collector strip up to metal3
    via via1 [expr {$e1 + 0.1}] 1.07 [expr {$e2 - 0.1}] 1.41
    rect metal2 $e1 1.02 $e2 2.6
    via via2 [expr {$e1 + 0.15}] 1.25 [expr {$e2 - 0.15}] 2.45
    rect metal3 $e1 1.15 $e2 2.6

    # emitters down to the tail bus
    via via2 [expr {$e1 + 0.1}] -0.7 [expr {$e2 - 0.1}] 0.68
    foreach {x1 x2} $strips {
        rect metal3 $x1 [lindex $tail 1] $x2 -0.7
    }

    if {$name eq "QD"} {
        continue
    }

    # collector risers up through both buses, tied to their own
    rect metal3 [expr {$e1 + 0.1}] 1.15 [expr {$e2 - 0.1}] 4.5
    set bus [expr {$name eq "QP" ? $colp : $coln}]
    foreach {x1 x2} $strips {
        rect metal3 $x1 4.5 $x2 [lindex $colp 1]
        via via3 [expr {$x1 + 0.2}] [expr {[lindex $bus 0] + 0.3}] \
            [expr {$x2 - 0.2}] [expr {[lindex $bus 1] - 0.3}]
    }

    # base fingers down through both buses, tied to their own
    set bus [expr {$name eq "QP" ? $base_p : $base_n}]
    foreach offset {0.625 3.4 6.175} {
        set f1 [expr {$origin + $offset}]
        set f2 [expr {$f1 + 0.6}]
        rect metal1 $f1 [lindex $base_n 0] $f2 -1.02
        via via1 [expr {$f1 + 0.05}] [expr {[lindex $bus 0] + 0.1}] \
            [expr {$f2 - 0.05}] [expr {[lindex $bus 1] - 0.1}]
    }
}

# ------------------------------------------------------------------------------
#  Collector buses
# ------------------------------------------------------------------------------
# Every riser and both exits cross both buses, so that colp and coln see
# nearly the same wiring capacitance.

foreach bus [list $coln $colp] {
    lassign $bus y1 y2
    rect metal4 0 $y1 $right $y2
    via via4 0.3 [expr {$y1 + 0.3}] [expr {$right - 0.3}] [expr {$y2 - 0.3}]
}

foreach {net bus x1} [list colp $colp [expr {$centre - 22}] coln $coln [expr {$centre + 10}]] {
    set x2 [expr {$x1 + 12}]
    rect metal6 $x1 [lindex $coln 0] $x2 $top
    via via5 [expr {$x1 + 0.4}] [expr {[lindex $bus 0] + 0.4}] \
        [expr {$x2 - 0.4}] [expr {[lindex $bus 1] - 0.4}]
    pin $net metal6 $x1 [expr {$top - 1}] $x2 $top
}

# ------------------------------------------------------------------------------
#  Base buses and row substrate taps
# ------------------------------------------------------------------------------

foreach bus [list $base_p $base_n] {
    rect metal2 -23 [lindex $bus 0] $right [lindex $bus 1]
}

# Under the tail bus, split below QD, where its base leaves downwards
set qd [lsearch $row QD]
set qd_left [expr {[lindex $origins $qd] - 3.35}]
ptap 0.5 -9.0 [expr {$qd_left - 0.5}] -7.8
ptap [expr {2 * $centre - $qd_left + 0.5}] -9.0 [expr {$right - 0.5}] -7.8

# Tap ends down to the ground plates
foreach {x1 x2} [list -2.6 0.9 [expr {$right - 0.9}] [expr {$right + 2.6}]] {
    rect metal1 $x1 -8.8 $x2 -8.0
}
foreach x1 [list -2.5 [expr {$right + 1.5}]] {
    set x2 [expr {$x1 + 1}]
    stack 1 3 $x1 -8.75 $x2 -8.05
    rect metal3 [expr {$x1 - 0.1}] -17.3 [expr {$x2 + 0.1}] -8.0
    stack 3 5 $x1 -17.2 $x2 -15.8
}

# ------------------------------------------------------------------------------
#  Tail bus
# ------------------------------------------------------------------------------
# Metal4 is slotted under QD, where the vb_out strap crosses.

lassign $tail t1 t2
rect metal3 0 $t1 $right $t2
rect metal5 0 $t1 $right $t2
foreach {x1 x2} [list 0 [expr {$centre - 2.5}] [expr {$centre + 2.5}] $right] {
    rect metal4 $x1 $t1 $x2 $t2
    via via3 [expr {$x1 + 0.3}] [expr {$t1 + 0.3}] [expr {$x2 - 0.3}] [expr {$t2 - 0.3}]
    via via4 [expr {$x1 + 0.3}] [expr {$t1 + 0.3}] [expr {$x2 - 0.3}] [expr {$t2 - 0.3}]
}
via via5 0.4 [expr {$t1 + 0.4}] [expr {$right - 0.4}] [expr {$t2 - 0.4}]

# ------------------------------------------------------------------------------
#  Mirror diode QD, C4, limiter and RR
# ------------------------------------------------------------------------------

# vb_out leaves QD's collector on a metal4 strap down to C4
set v1 [expr {$centre - 1}]
set v2 [expr {$centre + 1}]
via via3 $v1 1.3 $v2 2.5
rect metal4 $v1 -41.7 $v2 2.6

# C4 hangs from the tail bus, and its top plate takes vb_out from below
place cmim_20 [expr {$centre - 10}] -36.6
rect metal5 [expr {$centre - 10.6}] -16.0 [expr {$centre + 10.6}] $t1
rect metal5 [expr {$centre - 1.2}] -41.7 [expr {$centre + 1.2}] -38.0
via via4 [expr {$centre - 0.9}] -41.4 [expr {$centre + 0.9}] -38.3
via via5 [expr {$centre - 0.9}] -41.4 [expr {$centre + 0.9}] -38.3
rect metal6 [expr {$centre - 1.5}] -42.0 [expr {$centre + 1.5}] -35.0
via via6 [expr {$centre - 1.5}] -42.0 [expr {$centre + 1.5}] -39.0
rect metal7 [expr {$centre - 1.5}] $bottom [expr {$centre + 1.5}] -39.0
pin vb_out metal7 [expr {$centre - 1.5}] $bottom [expr {$centre + 1.5}] [expr {$bottom + 1}]

# QD base (mirror_b) down under the tail bus to RR
set mirror [expr {[lindex $origins $qd] - 0.75}]
rect metal1 $mirror -16.2 [expr {$mirror + 0.6}] -1.26
rect metal1 77.95 -16.2 [expr {$mirror + 0.6}] -15.6
place rppd_w0p5_l7p51 77.95 -25.0
rect metal1 77.97 -17.36 78.43 -15.6
rect metal1 77.8 -26.4 78.6 -25.13
stack 1 4 77.85 -26.3 78.55 -25.5
rect metal4 -9 -26.4 $v1 -25.4

# QX (limit_b diode on the tail) and QL (pulls vb_out to ground)
place npn13g2_nx1 108.5 -21.5
place npn13g2_nx1 118.0 -21.5

# QX collector and base make limit_b
rect metal1 107.575 -20.49 109.425 -19.6
via via1 107.7 -20.1 109.3 -19.65
rect metal2 107.575 -20.15 110.3 -19.6
rect metal2 109.7 -26.6 110.3 -19.6
rect metal1 108.2 -26.6 108.8 -22.52

# QX emitter up to the tail bus
via via2 107.7 -22.2 109.3 -20.8
rect metal3 107.6 -22.25 109.4 -13.9

# QL collector to vb_out, emitter to ground, base to limit_b
rect metal1 117.075 -20.49 118.925 -19.6
stack 1 4 117.2 -20.1 118.8 -19.65
rect metal4 117.5 -20.15 118.5 -16.8
rect metal4 $v1 -17.6 118.5 -16.8
stack 2 5 117.2 -22.2 118.8 -20.8
rect metal1 117.7 -26.6 118.3 -22.52
rect metal1 108.2 -26.6 118.3 -26.0
rect metal2 109.7 -26.6 154.2 -26.0
via via1 117.75 -26.55 118.25 -26.05

# RX lies along the bottom of the band, vb_out end nearest the strap
place rppd_w0p5_l48p4 104.5 -33.0 90
rect metal1 103.2 -33.48 104.37 -33.02
stack 1 4 103.25 -33.45 103.95 -33.05
rect metal4 $v2 -33.5 104.0 -33.0
rect metal1 153.03 -33.48 154.2 -33.02
via via1 153.5 -33.45 154.1 -33.05
rect metal2 153.5 -33.5 154.2 -26.0

# Substrate tap beside the limiter
ptap 105.5 -29.2 121.0 -28.0
stack 1 5 106.0 -28.95 120.5 -28.25

# ------------------------------------------------------------------------------
#  Tail resistors RS, mirrored about the centre
# ------------------------------------------------------------------------------

foreach x1 [list 20.0 [expr {2 * $centre - 56.0}]] {
    set x2 [expr {$x1 + 36}]
    place rppd_w36_l1 $x1 -16.6

    # top end to the tail bus
    rect metal1 [expr {$x1 + 0.02}] -15.47 [expr {$x2 - 0.02}] -14.7
    stack 1 3 [expr {$x1 + 0.2}] -15.4 [expr {$x2 - 0.2}] -14.8
    rect metal3 $x1 -15.5 $x2 -13.9

    # bottom end and a substrate tap to the ground plate
    rect metal1 [expr {$x1 + 0.02}] -18.7 [expr {$x2 - 0.02}] -16.73
    stack 1 5 [expr {$x1 + 0.2}] -17.7 [expr {$x2 - 0.2}] -17.0
    ptap $x1 -19.6 $x2 -18.4
}

# ------------------------------------------------------------------------------
#  Tail bypass CT and the ground plates
# ------------------------------------------------------------------------------

foreach x [list [expr {$centre - 101.95}] [expr {$centre - 33.25}] [expr {$centre + 35.45}]] {
    place cmim_66p5 $x -110.5
}
set ct1 [expr {$centre - 101.73}]
set ct2 [expr {$centre + 101.73}]

# Ground plates left and right of C4 join the CT bottom plates
rect metal5 -20.0 -43.6 [expr {$centre - 11.4}] -14.8
rect metal5 [expr {$centre + 11.4}] -43.6 [expr {$right + 10.65}] -14.8
rect metal5 $left $bottom [expr {$right + 10.65}] -110.9
pin gnd metal5 0 $bottom 20 [expr {$bottom + 1}]

# Tail on topmetal1 from the bus down to the CT top plates, around C4, in
# strips narrower than the 30 um that would need slits
rect metal6 $ct1 $t1 $ct2 $t2
set strip [expr {($centre - 11.7 - $ct1 - 6) / 4}]
for {set i 0} {$i < 4} {incr i} {
    set x1 [expr {$ct1 + $i * ($strip + 2)}]
    set x2 [expr {$x1 + $strip}]
    rect metal6 $x1 -50.0 $x2 $t1
    rect metal6 [expr {2 * $centre - $x2}] -50.0 [expr {2 * $centre - $x1}] $t1
}

# ------------------------------------------------------------------------------
#  Base feeds R1 and R2
# ------------------------------------------------------------------------------

rect metal4 -9 -26.4 -7 2.55

place rppd_w1_l1p28 -4.5 0
rect metal1 -4.48 -3.4 -3.52 -0.13
via via1 -4.4 -3.3 -3.6 -2.3
rect metal1 -4.48 1.41 -3.52 2.6
stack 1 4 -4.4 1.8 -3.6 2.5
rect metal4 -9 1.75 -3.55 2.55

place rppd_w1_l1p28 -4.5 -8.0
rect metal1 -4.48 -6.59 -3.52 -4.6
via via1 -4.4 -5.7 -3.6 -4.7
rect metal1 -4.48 -9.2 -3.52 -8.13
stack 1 4 -4.4 -9.1 -3.6 -8.4
rect metal4 -9 -9.15 -3.55 -8.35

# ------------------------------------------------------------------------------
#  Coupling capacitors C1 and C2
# ------------------------------------------------------------------------------

place cmim_30 -52.6 -2.8
stack 2 5 -22.9 -3.3 -22.1 -2.3
rect metal6 $left 5.0 -50.5 20.0
pin drvp metal6 $left 5.0 [expr {$left + 1}] 20.0

place cmim_30 -52.6 -34.6
stack 2 5 -22.9 -5.7 -22.1 -4.7
rect metal6 $left -27.0 -50.5 -12.0
pin drvn metal6 $left -27.0 [expr {$left + 1}] -12.0

# ------------------------------------------------------------------------------
#  Hold clamps M1 and M2
# ------------------------------------------------------------------------------
# Magic's generator draws them. The outer diffusions are the sources and are
# strapped to the guard ring, and the centre one is the drain. Gate contacts
# at both ends keep the guard ring's pSD clear of the gate ends (pSD.j).

proc clamp {name cx cy} {
    box values [um [expr {$cx - 1.34}]] [um [expr {$cy - 3.09}]] \
        [um [expr {$cx - 1.34}]] [um [expr {$cy - 3.09}]]
    magic::gencell sg13g2::sg13_hv_nmos $name w 5 l 0.45 nf 2 guard 1 \
        topc 1 botc 1 full_metal 1 viasrc 50 viadrn 0 viagate 100 conn_gates 1
    rect metal2 [expr {$cx - 0.15}] [expr {$cy - 1.26}] [expr {$cx + 0.15}] [expr {$cy + 1.26}]
    via via2 [expr {$cx - 0.1}] [expr {$cy - 1.1}] [expr {$cx + 0.1}] [expr {$cy + 1.1}]
    foreach side {-1 1} {
        set x1 [expr {$cx + $side * 0.96}]
        set x2 [expr {$cx + $side * 1.26}]
        rect metal1 [expr {min($x1, $x2)}] [expr {$cy - 1.5}] [expr {max($x1, $x2)}] [expr {$cy + 1.5}]
    }

    # guard ring to the ground line
    rect metal1 [expr {$cx + 1.42}] [expr {$cy - 0.5}] -11.0 [expr {$cy + 0.5}]
    stack 1 3 -12.0 [expr {$cy - 0.45}] -11.2 [expr {$cy + 0.45}]
}

clamp m1 -15.0 5.0
rect metal3 -15.15 -3.35 -14.85 6.15
via via2 -15.4 -3.3 -14.6 -2.3
rect metal2 -15.3 7.575 -14.7 9.1
rect metal2 -19.9 8.5 -14.7 9.1
via via2 -19.8 8.55 -19.2 9.05

clamp m2 -15.0 -11.0
rect metal3 -15.15 -12.15 -14.85 -4.65
via via2 -15.4 -5.7 -14.6 -4.7
rect metal2 -15.3 -15.1 -14.7 -13.575
rect metal2 -19.9 -15.1 -14.7 -14.5
via via2 -19.8 -15.05 -19.2 -14.55

rect metal3 -12.1 -17.3 -11.1 6.0
stack 3 5 -12.0 -17.2 -11.2 -15.8
rect metal3 -19.85 -43.05 -19.15 9.1

# ------------------------------------------------------------------------------
#  Hold ramp: inverter M3/M4, R3 and C3
# ------------------------------------------------------------------------------

place cmim_8 -40.0 -48.0
rect metal5 -31.4 -45.0 -19.5 -42.0

place rppd_w0p5_l58 -46.0 -103.0
rect metal1 -46.3 -44.87 -45.2 -42.0
stack 1 6 -46.2 -43.0 -45.3 -42.1
rect metal6 -46.6 -43.4 -39.0 -41.7
rect metal3 -46.3 -43.05 -19.15 -42.05

rect metal1 -46.1 -104.4 -45.4 -103.13
stack 1 3 -46.05 -104.35 -45.45 -103.65
rect metal3 -46.1 -104.4 -30.3 -103.4

# Inverter M3/M4, gates routed down to run_output
box values [um -38.925] [um -105.09] [um -38.925] [um -105.09]
magic::gencell sg13g2::sg13_hv_nmos m4 w 1 l 0.45 nf 1 guard 1 topc 1 botc 1 \
    full_metal 1 viasrc 0 viadrn 100 viagate 100
box values [um -30.925] [um -105.59] [um -30.925] [um -105.59]
magic::gencell sg13g2::sg13_hv_pmos m3 w 2 l 0.45 nf 1 guard 1 topc 1 botc 1 \
    full_metal 1 viasrc 0 viadrn 100 viagate 100

# Sources to the rings and drains up to hold_n. The unused upper gate pads are
# widened to the minimum metal2 area.
foreach {cx pad} {-38.0 0.575 -30.0 1.075} {
    rect metal1 [expr {$cx + 0.545}] -104.4 [expr {$cx + 0.845}] -103.6
    rect metal2 [expr {$cx - 0.7}] -104.47 [expr {$cx - 0.315}] -103.53
    via via2 [expr {$cx - 0.65}] -104.3 [expr {$cx - 0.365}] -103.7
    rect metal2 [expr {$cx - 0.115}] [expr {-104 + $pad}] [expr {$cx + 0.3}] [expr {-104 + $pad + 0.625}]
    rect metal2 [expr {$cx - 0.115}] -107.0 [expr {$cx + 0.3}] [expr {-104 - $pad}]
}
rect metal2 -38.115 -107.5 -29.7 -107.0
pin run_output metal2 -34.2 $bottom -33.6 -107.0

# M4 guard ring to the ground bus
rect metal1 -40.5 -105.17 -38.9 -104.7
rect metal1 -40.5 -106.3 -39.4 -104.7
stack 1 5 -40.4 -106.2 -39.5 -105.3
rect metal5 -40.5 -111.0 -39.4 -105.25

# M3 guard ring and source to vdd
rect metal1 -28.995 -104.5 -27.8 -103.5
via via1 -28.6 -104.45 -27.9 -103.55
pin vdd metal2 -28.65 $bottom -27.85 -103.5

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
gds write build/layout/rigel_output_stage.gds
quit -noprompt
