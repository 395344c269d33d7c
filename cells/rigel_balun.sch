v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_balun.sch  Lattice balun with centre-tapped collector feed
==============================================================================} -40 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=colp}
C {iopin.sym} -200 40 0 0 {name=p2 lab=coln}
C {opin.sym} -200 80 0 0 {name=p3 lab=rfout}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vcc}
C {iopin.sym} -200 160 0 0 {name=p5 lab=gnd}
T {Lattice} 0 -120 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=colp}
C {lab_pin.sym} 0 60 0 0 {name=l2 sig_type=std_logic lab=coln}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 40 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {rigel_inductor_ct.sym} 0 0 0 0 {name=L1 spiceprefix=X l=5n k=0.4}
T {5 nH, k=0.4: differential shunt of the lattice,
above 3.9 nH for less loss. The tap feeds each
collector through 0.6 ohm, 17 ohm common mode at f0} 45 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=colp}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {rigel_inductor.sym} 420 0 0 0 {name=L2 spiceprefix=X l=3.1n}
T {3.1 nH: series arm, set with C1 to C3
for a real 72 ohm and equal swings} 465 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -30 0 0 {name=l8 sig_type=std_logic lab=coln}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1 model=cap_cmim w=23.7e-6 l=23.7e-6 m=1 spiceprefix=X}
T {0.85 pF: series arm
to the output node} 885 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -30 0 0 {name=l10 sig_type=std_logic lab=colp}
C {lab_pin.sym} 1260 30 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C2 model=cap_cmim w=39.4e-6 l=39.4e-6 m=1 spiceprefix=X}
T {2.33 pF: shunt arm, sets the
current balance of the collectors} 1305 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l12 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1680 30 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C3 model=cap_cmim w=13.9e-6 l=13.9e-6 m=1 spiceprefix=X}
T {0.29 pF: trims zdiff
to a real 72 ohm} 1725 -45 0 0 0.2 0.2 {}
T {Output and supply} 0 180 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 270 0 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 330 0 0 {name=l15 sig_type=std_logic lab=rfout}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C4[2:0] model=cap_cmim w=69.5e-6 l=69.5e-6 m=1 spiceprefix=X}
T {3 x 7.3 pF: 22 pF DC block,
-j3 ohm at f0} 45 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l16 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 330 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 420 300 0 0 {name=C5[3:0] model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
T {4 x 7.5 pF: 30 pF bypass at the tap,
-j2 ohm at f0} 465 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 270 0 0 {name=l18 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 330 0 0 {name=l19 sig_type=std_logic lab=damp}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=R1 w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {5 ohm: about sqrt(1 nH / 40 pF),
holds the supply peak below 10 ohm} 885 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 270 0 0 {name=l20 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1260 330 0 0 {name=l21 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1260 300 0 0 {name=C6[4:0] model=cap_cmim w=73.0e-6 l=73.0e-6 m=1 spiceprefix=X}
T {5 x 8 pF: 40 pF
damping branch} 1305 255 0 0 0.2 0.2 {}
T {Wire loads} 0 480 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 570 0 0 {name=l22 sig_type=std_logic lab=colp}
C {lab_pin.sym} 0 630 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
T {colp feed, 20 fF} 45 555 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l24 sig_type=std_logic lab=coln}
C {lab_pin.sym} 420 630 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 420 600 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
T {coln feed, 20 fF} 465 555 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 570 0 0 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 840 630 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=C9 model=cparasitic C=30f spiceprefix=X}
T {output node, 30 fF} 885 555 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 570 0 0 {name=l28 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 1260 630 0 0 {name=l29 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1260 600 0 0 {name=C10 model=cparasitic C=80f spiceprefix=X}
T {DC block plate
and pad route, 80 fF} 1305 555 0 0 0.2 0.2 {}
