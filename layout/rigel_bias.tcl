# ==============================================================================
#  rigel_bias.tcl  Layout of the bias block
# ==============================================================================

source [file join [file dirname [info script]] paint.tcl]

units microns
gds readonly true
gds read build/layout/rigel_devices.gds
load rigel_bias -silent

# ------------------------------------------------------------------------------
#  Floor plan
# ------------------------------------------------------------------------------
# The damped vdd bypass fills the bottom band, where vdd and gnd enter. The
# header M18 and the delay and bias capacitors sit above it. The top band
# holds three device rows: NMOS, PMOS, and the npn mirror with its
# resistors. Every net of the top band runs on metal4 tracks in the channels
# between the rows, reached by metal3 stubs (drains, sources, bodies and
# emitters) or metal2 stubs (gates, bases and resistor ends), and changes
# channel on metal5 risers.

set width   250.0
set top     258.2

set row_n   210.1
set row_p   223.4
set row_q   238.6
set res_y   236.5

# channel: bottom and top of its track band
array set channel {
    ch0 {200.0 206.5}
    ch1 {213.8 219.5}
    ch2 {227.5 235.0}
}
set pitch 0.9

# Supply trunks on the right edge, gnd on metal4 and vdd on topmetal1
set gnd_trunk [list [expr {$width - 5.0}] $width]
set vdd_trunk {232.0 244.0}
set vdd_drop  238.0

set stubs   {}
set anchors {}
set extents {}

# ------------------------------------------------------------------------------
#  Routing procs
# ------------------------------------------------------------------------------

# A terminal at (x, y) reaches its net's track in a channel, or the top edge,
# on metal2, metal3, metal5 or topmetal1
proc reach {net ch x y layer} {
    global stubs
    lappend stubs [list $net $ch $x $y $layer]
}

# A point the net's riser must meet on metal4 outside the channels
proc anchor {net x y} {
    global anchors
    lappend anchors [list $net $x $y]
}

# A track that must run to x, for pins and trunks
proc extend {net ch x} {
    global extents
    lappend extents [list $net $ch $x]
}

proc small_via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
#  Device procs
# ------------------------------------------------------------------------------

# Magic's generator with a guard ring and gate contacts at both ends, centred
# at (cx, cy). nets names every diffusion from the left. The drains, sources
# and ring reach `up` on metal3 and the gate reaches `down` on metal2 from
# its lower pads.
proc mos {name type w l nf cx cy nets gate body up down} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 topc 1 botc 1 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$cx - ($x2 - $x1) / 2}]] [um [expr {$cy - ($y2 - $y1) / 2}]]
    select clear

    set pitch [expr {$l + 0.38}]
    set gate_y [expr {$w / 2.0 + 0.22}]

    # drains and sources
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        small_via via2 $x $cy
        reach [lindex $nets $i] $up $x $cy metal3
    }

    # gate pads: joined beyond both ends, or the upper one widened. The
    # joining strips stay 0.5 um out from the pads, since a strip at the pads
    # would come too close to the drain and source fingers.
    set pad [expr {$l < 0.45 ? 0.13 : 0.115}]
    set g1 [expr {$cx - ($nf - 1) / 2.0 * $pitch - $pad}]
    set g2 [expr {$cx + ($nf - 1) / 2.0 * $pitch + $pad}]
    if {$nf > 1} {
        foreach side {-1 1} {
            for {set i 0} {$i < $nf} {incr i} {
                set x [expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}]
                set y1 [expr {$cy + $side * ($gate_y - 0.145)}]
                set y2 [expr {$cy + $side * ($gate_y + 0.6)}]
                rect metal2 [expr {$x - $pad}] [expr {min($y1, $y2)}] [expr {$x + $pad}] [expr {max($y1, $y2)}]
            }
            set y1 [expr {$cy + $side * ($gate_y + 0.35)}]
            set y2 [expr {$cy + $side * ($gate_y + 0.65)}]
            rect metal2 $g1 [expr {min($y1, $y2)}] $g2 [expr {max($y1, $y2)}]
        }
        set gate_y [expr {$gate_y + 0.5}]
    } else {
        rect metal2 $g1 [expr {$cy + $gate_y - 0.145}] $g2 [expr {$cy + $gate_y + 0.6}]
    }
    reach $gate $down $cx [expr {$cy - $gate_y}] metal2

    # ring tap on its right side
    set ring [expr {$cx + $nf / 2.0 * $pitch + 0.43}]
    rect metal1 $ring [expr {$cy - 0.2}] [expr {$ring + 0.4}] [expr {$cy + 0.2}]
    rect metal2 $ring [expr {$cy - 0.2}] [expr {$ring + 0.4}] [expr {$cy + 0.2}]
    small_via via1 [expr {$ring + 0.2}] $cy
    small_via via2 [expr {$ring + 0.2}] $cy
    reach $body $up [expr {$ring + 0.2}] $cy metal3
}

# npn13G2 from the kit at (cx, cy). Base and collector reach the channel
# below; the emitter reaches `emitter_ch`, which may be `top`.
proc npn {nx cx cy base emitter collector emitter_ch} {
    place npn13g2_nx$nx $cx $cy
    set mid [expr {$cx + 0.925 * ($nx - 1)}]

    # base tab below the base strip, left of the emitter stub
    set x [expr {$mid - 0.6}]
    rect metal1 [expr {$x - 0.3}] [expr {$cy - 1.75}] [expr {$x + 0.3}] [expr {$cy - 1.02}]
    small_via via1 $x [expr {$cy - 1.5}]
    reach $base ch2 $x [expr {$cy - 1.5}] metal2

    # emitter from the device's metal2 plate
    small_via via2 $mid $cy
    reach $emitter $emitter_ch $mid $cy metal3

    # collector on the right of the emitter, above its plate
    set x [expr {$mid + 0.6}]
    small_via via1 $x [expr {$cy + 1.13}]
    rect metal2 [expr {$x - 0.15}] [expr {$cy + 0.98}] [expr {$x + 0.15}] [expr {$cy + 1.6}]
    small_via via2 $x [expr {$cy + 1.4}]
    reach $collector ch2 $x [expr {$cy + 1.4}] metal3
}

# rppd from the device table with its origin at (x, y). ends gives the net,
# segment and side of every free terminal, where a top end reaches the
# channel below on metal3 and a pin end runs up to the top edge.
proc resistor {cell x y length ends} {
    place $cell $x $y
    foreach {net segment side} $ends {
        set tx [expr {$x + 0.25 + 2 * $segment}]
        if {$side eq "bottom"} {
            set ty [expr {$y - 0.28}]
            small_via via1 $tx $ty
            reach $net ch2 $tx $ty metal2
        } else {
            set ty [expr {$y + $length + 0.28}]
            small_via via1 $tx $ty
            if {$side eq "pin"} {
                reach $net top $tx $ty metal2
            } else {
                rect metal2 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
                small_via via2 $tx $ty
                reach $net ch2 $tx $ty metal3
            }
        }
    }
}

# ------------------------------------------------------------------------------
#  Bypass: four branches of two caps over one damping resistor
# ------------------------------------------------------------------------------
# Each column holds one branch. The lower and upper bottom plates are joined
# on metal5 beside the resistor, and the resistor's upper end reaches the
# ground bus on metal4 between the plates.

foreach column {0 1 2 3} {
    set x0 [expr {2.0 + 61.0 * $column}]
    place cmim_58 $x0 6.0
    place cmim_58 $x0 69.8
    place rppd_w11p5_l0p5 [expr {$x0 + 2.0}] 66.8

    stack 1 5 [expr {$x0 + 2.3}] 66.42 [expr {$x0 + 13.2}] 66.62
    rect metal5 [expr {$x0 + 2.0}] 64.5 [expr {$x0 + 13.5}] 66.67
    rect metal5 [expr {$x0 + 20.0}] 64.5 [expr {$x0 + 58.6}] 69.3

    stack 1 4 [expr {$x0 + 2.3}] 67.48 [expr {$x0 + 13.2}] 67.68

    # top plates to the vdd straps
    rect metal6 [expr {$x0 + 24.0}] 5.0 [expr {$x0 + 34.0}] 129.0
}
rect metal4 2.0 67.43 [lindex $gnd_trunk 1] 69.0
rect metal6 2.0 63.0 243.0 71.0
pin vdd metal6 26.0 0.0 36.0 1.0
rect metal6 26.0 0.0 36.0 6.0

# ------------------------------------------------------------------------------
#  Supply trunks
# ------------------------------------------------------------------------------

lassign $gnd_trunk t1 t2
rect metal4 $t1 0.0 $t2 [lindex $channel(ch2) 1]
pin gnd metal4 $t1 0.0 $t2 1.0

lassign $vdd_trunk t1 t2
rect metal6 $t1 63.0 $t2 [lindex $channel(ch2) 1]

# ------------------------------------------------------------------------------
#  Header M18
# ------------------------------------------------------------------------------
# Five rows of 48 fingers, 10 um each. In every row the upper half of the
# fingers carries the source strap and the lower half the drain strap, both
# on metal3. Interleaved metal4 bars join the straps of all rows: the vdd
# bars meet below the array, where vdd comes up from the bypass on
# topmetal1, and the vdd_driver bars meet above it at the pin strap.

set header_x 23.0
set header_y 131.5
set header_rows 5
set header_nf 48

for {set row 0} {$row < $header_rows} {incr row} {
    set cy [expr {$header_y + 6.36 + 12.72 * $row}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_pmos m18_$row w 10 l 0.4 nf $header_nf guard 1 \
        topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100
    select cell m18_$row
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    move to [um [expr {$header_x - $w / 2}]] [um [expr {$cy - $h / 2}]]
    select clear

    for {set i 0} {$i <= $header_nf} {incr i} {
        set x [expr {$header_x + ($i - $header_nf / 2) * 0.78}]
        if {$i % 2 == 0} {
            rect via2 [expr {$x - 0.1}] [expr {$cy + 0.55}] [expr {$x + 0.1}] [expr {$cy + 4.6}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$cy - 4.6}] [expr {$x + 0.1}] [expr {$cy - 0.55}]
        }
    }
    rect metal3 4.0 [expr {$cy + 0.4}] 42.8 [expr {$cy + 4.75}]
    rect metal3 4.0 [expr {$cy - 4.75}] 42.0 [expr {$cy - 0.4}]

    # ring to the source strap
    rect metal1 42.15 [expr {$cy + 1.0}] 42.75 [expr {$cy + 3.0}]
    rect via1 42.35 [expr {$cy + 1.2}] 42.55 [expr {$cy + 2.8}]
    rect via2 42.35 [expr {$cy + 1.2}] 42.55 [expr {$cy + 2.8}]

    # gate pads joined at both ends and run out to the gate bar
    foreach side {-1 1} {
        set y [expr {$cy + $side * 5.22}]
        rect metal2 1.7 [expr {$y - 0.145}] 41.46 [expr {$y + 0.145}]
    }

    for {set bar 0} {$bar < 8} {incr bar} {
        set x1 [expr {4.3 + 4.8 * $bar}]
        set x2 [expr {$x1 + 3.4}]
        set y [expr {$bar % 2 == 0 ? $cy + 0.6 : $cy - 4.55}]
        rect via3 [expr {$x1 + 0.2}] $y [expr {$x2 - 0.2}] [expr {$y + 3.95}]
    }
}
set header_top [expr {$header_y + 12.72 * $header_rows}]

for {set bar 0} {$bar < 8} {incr bar} {
    set x1 [expr {4.3 + 4.8 * $bar}]
    set x2 [expr {$x1 + 3.4}]
    if {$bar % 2 == 0} {
        rect metal4 $x1 127.6 $x2 [expr {$header_top - 0.6}]
    } else {
        rect metal4 $x1 [expr {$header_y + 0.6}] $x2 199.5
    }
}

# vdd from the bypass straps, down to the source bars
rect metal4 4.0 127.6 42.0 130.6
via via4 27.0 129.3 35.0 130.3
via via5 27.0 129.3 35.0 130.3
rect metal6 26.0 126.0 36.0 131.0

# vdd_driver strap and pin
rect metal4 0.0 195.5 42.0 199.5
pin vdd_driver metal4 0.0 195.5 1.0 199.5

# Gate bar up to the rail_off track
rect metal2 1.7 [expr {$header_y + 0.5}] 2.2 200.5
reach rail_off ch0 1.95 200.0 metal2

# vdd_driver also reaches the keeper M19
anchor vdd_driver 10.0 197.5

# ------------------------------------------------------------------------------
#  Delay, bias and iref capacitors
# ------------------------------------------------------------------------------
# The bottom plates are all ground and share one metal5 strip to the trunk;
# each top plate rises on topmetal1 to its track.

set cap_y 132.1
foreach {cell x size inset net} {
    cmim_62  47.0  62 0.13 iref
    cmim_30 111.2  30 0.51 vb_tail
    cmim_30 143.4  30 0.51 pd
    cmim_26 175.6  26 0.40 rail_delay
    cmim_26 203.8  26 0.40 follower_delay
} {
    place $cell $x $cap_y
    set cx [expr {$x + $size / 2.0}]
    reach $net ch0 $cx [expr {$cap_y + $size - $inset - 1.5}] metal6
}
rect metal5 46.4 131.5 [lindex $gnd_trunk 1] 132.5
via via4 [expr {[lindex $gnd_trunk 0] + 0.3}] 131.6 [expr {[lindex $gnd_trunk 1] - 0.3}] 132.4

# iref and run_bias enter at the bottom on metal2
reach iref     ch0 44.3 0.15 metal2
reach run_bias ch0 144.6 0.15 metal2
pin iref     metal2 44.2 0.0 44.4 1.0
pin run_bias metal2 144.5 0.0 144.7 1.0

# ------------------------------------------------------------------------------
#  NMOS row
# ------------------------------------------------------------------------------

set n {sg13_hv_nmos}
mos m7  $n 1 4    1   8.0 $row_n {vb_tail gnd}                 pd          gnd ch1 ch0
mos m8  $n 1 0.45 1  15.0 $row_n {vs_b gnd}                    pd          gnd ch1 ch0
mos m6  $n 5 0.45 2  21.0 $row_n {gnd iref gnd}                pd          gnd ch1 ch0
mos m1  $n 5 0.45 4  28.5 $row_n {ref_c iref ref_c iref ref_c} vdd         gnd ch1 ch0
mos m30 $n 1 4    1  37.0 $row_n {q3_c gnd}                    pd          gnd ch1 ch0
mos m29 $n 2 0.45 1  44.0 $row_n {p_gate q3_c}                 pd_b        gnd ch1 ch0
mos m21 $n 1 4    1  51.0 $row_n {vdd_follower gnd}            pd          gnd ch1 ch0

mos m5  $n 2 0.45 1 150.0 $row_n {pd gnd}                      run_bias    gnd ch1 ch0
mos m27 $n 1 0.45 1 155.0 $row_n {pd_b gnd}                    pd          gnd ch1 ch0
mos m25 $n 4 0.45 1 160.0 $row_n {follower_delay gnd}          pd          gnd ch1 ch0
mos m32 $n 1 0.45 1 165.0 $row_n {follower_off gnd}            follower_delay gnd ch1 ch0
mos m23 $n 1 1    1 170.5 $row_n {rail_in gnd}                 run_bias    gnd ch1 ch0
mos m11 $n 4 0.45 1 176.0 $row_n {rail_delay gnd}              rail_in     gnd ch1 ch0
mos m13 $n 1 0.45 1 181.0 $row_n {rail_c gnd}                  rail_delay  gnd ch1 ch0
mos m15 $n 1 0.45 1 186.0 $row_n {rail_d gnd}                  rail_c      gnd ch1 ch0
mos m17 $n 2 0.45 1 191.0 $row_n {rail_off gnd}                rail_d      gnd ch1 ch0
mos m19 $n 1 4    1 199.0 $row_n {vdd_driver gnd}              pd          gnd ch1 ch0

# ------------------------------------------------------------------------------
#  PMOS row and the mirror M2, M3, M9
# ------------------------------------------------------------------------------
# The mirror is one row of 34 fingers on a common gate line. Every second
# diffusion is a vdd source, and the drains between them are shared out
# symmetrically, with M2's single drain in the centre between M3's two and
# M9's fourteen outside.

set p {sg13_hv_pmos}
mos m20 $p 5 0.4  4  60.0 $row_p {vdd_follower vdd vdd_follower vdd vdd_follower} follower_off vdd ch2 ch1

set drains {}
foreach device {m9 m9 m9 m9 m9 m9 m9 m3 m2 m3 m9 m9 m9 m9 m9 m9 m9} {
    lappend drains [dict get {m9 vb_out m3 vb_in m2 p_gate} $device]
}
set mirror_nets {vdd}
foreach drain $drains {
    lappend mirror_nets $drain vdd
}
mos mirror $p 4 0.45 34 118.0 $row_p $mirror_nets p_gate vdd ch2 ch1

mos m28 $p 4 0.45 1 140.0 $row_p {rail_delay vdd}       p_gate         vdd ch2 ch1
mos m33 $p 1 0.4  1 146.5 $row_p {p_gate vdd}           pd_b           vdd ch2 ch1
mos m26 $p 2 0.45 1 152.5 $row_p {pd_b vdd}             pd             vdd ch2 ch1
mos m24 $p 1 0.45 1 158.5 $row_p {follower_charge vdd}  pd             vdd ch2 ch1
mos m4  $p 4 0.4  1 163.5 $row_p {pd_charge vdd}        run_bias       vdd ch2 ch1
mos m31 $p 2 0.45 1 170.5 $row_p {follower_off vdd}     follower_delay vdd ch2 ch1
mos m22 $p 1 1    1 176.5 $row_p {rail_in vdd}          run_bias       vdd ch2 ch1
mos m12 $p 2 0.45 1 182.5 $row_p {rail_c vdd}           rail_delay     vdd ch2 ch1
mos m14 $p 2 0.45 1 188.5 $row_p {rail_d vdd}           rail_c         vdd ch2 ch1
mos m16 $p 5 0.45 2 195.0 $row_p {vdd rail_off vdd}     rail_d         vdd ch2 ch1

# ------------------------------------------------------------------------------
#  npn row and resistors
# ------------------------------------------------------------------------------
# The reference Q2 sits between the follower Q1 and Q3, with room on both
# sides for more units.

resistor rppd_w0p5_l19_s2     4.0 $res_y 19    {vb_tail 0 bottom gnd 1 bottom}
resistor rppd_w0p5_l1         9.0 $res_y 1     {vb_tail 0 bottom loop_b 0 pin}
npn 1 16.0 $row_q vs_b gnd vb_in ch2
resistor rppd_w0p5_l20p65_s2 22.0 $res_y 20.65 {vb_in 0 bottom vs_b 1 bottom}
resistor rppd_w0p5_l17_s6    27.0 $res_y 17    {vs_b 0 bottom gnd 5 bottom}

place cmim_20 41.0 $res_y
reach vb_in ch2 45.0 [expr {$res_y + 20 - 0.55 - 1.5}] metal6
reach gnd   ch2 57.0 $res_y metal5

npn 2 68.0 $row_q iref loop_a vdd_follower top
npn 1 78.0 $row_q vb_tail gnd ref_c ch2
npn 1 86.0 $row_q vb_tail q3_e q3_c ch2
resistor rppd_w0p5_l1p8      92.0 $res_y 1.8   {gnd 0 bottom q3_e 0 top}

resistor rppd_w0p5_l12p5_s4   180.0 $res_y 12.5  {pd_charge 0 bottom pd 3 bottom}
resistor rppd_w0p5_l15p35_s20 190.0 $res_y 15.35 {follower_charge 0 bottom follower_delay 19 bottom}

# ------------------------------------------------------------------------------
#  Risers, pins and trunk joints
# ------------------------------------------------------------------------------

# Riser of every net that changes channel
array set riser {
    iref            42.0
    vb_tail          3.0
    pd             147.0
    p_gate         137.0
    vdd_follower    56.0
    q3_c            34.5
    ref_c           31.5
    vs_b            12.0
    rail_delay     178.5
    follower_delay 163.0
    follower_off   167.5
    pd_b           154.5
    rail_in        173.5
    rail_c         184.0
    rail_d         190.0
    rail_off       193.5
    vdd_driver      10.0
    run_bias       146.0
    vb_out         118.0
}

# Pins on the left edge and on top
extend vb_tail ch2 0.3
extend vb_in   ch2 0.3
set top_pins {vb_out}

foreach ch {ch0 ch1 ch2} {
    extend gnd $ch [expr {[lindex $gnd_trunk 1] - 0.3}]
    extend vdd $ch $vdd_drop
}

# ------------------------------------------------------------------------------
#  Tracks
# ------------------------------------------------------------------------------
# Slot of every net in each channel, counted up from the channel's foot at the
# track pitch. Nets whose spans do not overlap share a slot. A track runs from
# its net's leftmost to its rightmost stub, riser or pin in that channel.

array set slot {
    ch0,rail_off         0
    ch0,rail_d           1
    ch0,rail_delay       1
    ch0,rail_in          1
    ch0,run_bias         1
    ch0,vb_tail          1
    ch0,pd               2
    ch0,vdd              3
    ch0,follower_delay   4
    ch0,iref             4
    ch0,pd_b             5
    ch0,rail_c           5
    ch1,vb_tail          0
    ch1,vdd_driver       0
    ch1,gnd              1
    ch1,iref             2
    ch1,p_gate           2
    ch1,rail_c           2
    ch1,rail_off         2
    ch1,run_bias         2
    ch1,vs_b             2
    ch1,follower_off     3
    ch1,q3_c             3
    ch1,rail_d           3
    ch1,rail_delay       3
    ch1,rail_in          3
    ch1,ref_c            3
    ch1,vdd_follower     3
    ch1,pd               4
    ch1,follower_delay   5
    ch1,pd_b             5
    ch2,rail_c           0
    ch2,rail_d           0
    ch2,rail_delay       0
    ch2,rail_off         0
    ch2,vb_in            0
    ch2,pd               1
    ch2,vb_out           1
    ch2,vb_tail          1
    ch2,gnd              2
    ch2,follower_charge  3
    ch2,p_gate           3
    ch2,pd_b             3
    ch2,q3_e             3
    ch2,ref_c            3
    ch2,vs_b             3
    ch2,pd_charge        4
    ch2,q3_c             4
    ch2,follower_delay   5
    ch2,iref             5
    ch2,follower_off     6
    ch2,rail_in          6
    ch2,vdd_follower     6
    ch2,vdd              7
}

foreach stub $stubs {
    lassign $stub net ch x
    if {$ch ne "top"} {
        lappend span($ch,$net) $x
    }
}
foreach net [array names riser] {
    foreach key [array names span *,$net] {
        lappend span($key) $riser($net)
    }
}
foreach item $extents {
    lassign $item net ch x
    if {[info exists span($ch,$net)]} {
        lappend span($ch,$net) $x
    }
}

foreach key [array names span] {
    lassign [split $key ,] ch net
    set xs [lsort -real $span($key)]
    set y [expr {[lindex $channel($ch) 0] + 0.2 + $slot($key) * $pitch}]
    set track_y($key) $y
    rect metal4 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
}

# ------------------------------------------------------------------------------
#  Stubs
# ------------------------------------------------------------------------------

foreach stub $stubs {
    lassign $stub net ch x y layer
    if {$ch eq "top"} {
        set ty [expr {$top - 0.15}]
    } else {
        set ty $track_y($ch,$net)
    }
    set y1 [expr {min($y, $ty)}]
    set y2 [expr {max($y, $ty)}]
    switch $layer {
        metal2 - metal3 {
            rect $layer [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
        }
        metal5 {
            rect metal5 [expr {$x - 0.5}] [expr {$y1 - 0.3}] [expr {$x + 0.5}] [expr {$y2 + 0.3}]
        }
        metal6 {
            rect metal6 [expr {$x - 0.9}] [expr {$y1 - 0.9}] [expr {$x + 0.9}] [expr {$y2 + 0.9}]
        }
    }
    if {$ch eq "top"} {
        pin $net $layer [expr {$x - 0.1}] [expr {$top - 0.5}] [expr {$x + 0.1}] $top
        continue
    }
    switch $layer {
        metal2 {
            rect metal3 [expr {$x - 0.15}] [expr {$ty - 0.25}] [expr {$x + 0.15}] [expr {$ty + 0.25}]
            small_via via2 $x $ty
            small_via via3 $x $ty
        }
        metal3 {
            small_via via3 $x $ty
        }
        metal5 {
            small_via via4 $x $ty
        }
        metal6 {
            via via5 [expr {$x - 0.31}] [expr {$ty - 0.31}] [expr {$x + 0.31}] [expr {$ty + 0.31}]
            small_via via4 $x $ty
        }
    }
}

# ------------------------------------------------------------------------------
#  Risers and supply drops
# ------------------------------------------------------------------------------

foreach net [array names riser] {
    set x $riser($net)
    set ys {}
    foreach ch {ch0 ch1 ch2} {
        if {[info exists track_y($ch,$net)]} {
            lappend ys $track_y($ch,$net)
        }
    }
    foreach item $anchors {
        lassign $item name ax ay
        if {$name eq $net} {
            lappend ys $ay
        }
    }
    foreach y $ys {
        small_via via4 $x $y
    }
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - 0.3}]
    set y2 [expr {[lindex $ys end] + 0.3}]
    if {$net in $top_pins} {
        set y2 $top
        pin $net metal5 [expr {$x - 0.25}] [expr {$top - 0.5}] [expr {$x + 0.25}] $top
    }
    rect metal5 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

foreach ch {ch0 ch1 ch2} {
    if {[info exists track_y($ch,vdd)]} {
        set y $track_y($ch,vdd)
        via via5 [expr {$vdd_drop - 0.31}] [expr {$y - 0.31}] [expr {$vdd_drop + 0.31}] [expr {$y + 0.31}]
        small_via via4 $vdd_drop $y
    }
}

# Left pins on their tracks
foreach net {vb_tail vb_in} {
    set y $track_y(ch2,$net)
    pin $net metal4 0.0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
}

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
gds write build/layout/rigel_bias.gds
quit -noprompt
