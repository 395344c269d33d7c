v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_balun.sch  Lattice balun with centre-tapped feed and 2f0 trap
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
C {rigel_inductor_ct.sym} 0 0 0 0 {name=L1 spiceprefix=X l=1.95n k=0.4}
T {1.95 nH, k=0.4: tunes out the shunt
capacitance of both collectors. The tap
feeds each through 0.24 ohm} 45 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=colp}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {rigel_inductor.sym} 420 0 0 0 {name=L2 spiceprefix=X l=3.57n}
T {3.57 nH: series arm, with C1
for a real 45 ohm} 465 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -30 0 0 {name=l8 sig_type=std_logic lab=coln}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1 model=cap_cmim w=34.8e-6 l=34.8e-6 m=1 spiceprefix=X}
T {1.82 pF: series arm
to the output node} 885 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -30 0 0 {name=l10 sig_type=std_logic lab=colp}
C {lab_pin.sym} 1260 30 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C2 model=cap_cmim w=32.0e-6 l=32.0e-6 m=1 spiceprefix=X}
T {1.55 pF: shunt arm, sets
the current balance} 1305 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l12 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1680 30 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C3 model=cap_cmim w=17.5e-6 l=17.5e-6 m=1 spiceprefix=X}
T {0.47 pF: trims the balance
over the MIM corners} 1725 -45 0 0 0.2 0.2 {}
T {Second-harmonic trap} 2100 -120 0 0 0.3 0.3 {}
C {lab_pin.sym} 2100 -30 0 0 {name=l14 sig_type=std_logic lab=colp}
C {lab_pin.sym} 2100 30 0 0 {name=l15 sig_type=std_logic lab=trap}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CM1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
T {4.0 pF each: the pair is a
2 pF differential shunt and
holds 3f0 under 6 ohm at both} 2145 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -30 0 0 {name=l16 sig_type=std_logic lab=coln}
C {lab_pin.sym} 2300 30 0 0 {name=l17 sig_type=std_logic lab=trap}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CM2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l18 sig_type=std_logic lab=trap}
C {lab_pin.sym} 2500 30 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2520 0 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {rigel_inductor.sym} 2500 0 0 0 {name=LM spiceprefix=X l=0.113n}
T {0.113 nH: resonates 2 x CM at 2f0,
so the common mode sees 2 ohm;
no differential current flows} 2545 -45 0 0 0.2 0.2 {}
T {Output and supply} 0 180 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 270 0 0 {name=l114 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 330 0 0 {name=l115 sig_type=std_logic lab=rfout}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C4[2:0] model=cap_cmim w=69.5e-6 l=69.5e-6 m=1 spiceprefix=X}
T {3 x 7.3 pF: 22 pF DC block,
-j3 ohm at f0} 45 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l116 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 330 0 0 {name=l117 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 420 300 0 0 {name=C5[3:0] model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
T {4 x 7.5 pF: 30 pF bypass at the tap,
-j2 ohm at f0} 465 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 270 0 0 {name=l118 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 330 0 0 {name=l119 sig_type=std_logic lab=damp}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=R1 w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {5 ohm: about sqrt(1 nH / 40 pF),
holds the supply peak below 10 ohm} 885 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 270 0 0 {name=l120 sig_type=std_logic lab=damp}
C {lab_pin.sym} 1260 330 0 0 {name=l121 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1260 300 0 0 {name=C6[4:0] model=cap_cmim w=73.0e-6 l=73.0e-6 m=1 spiceprefix=X}
T {5 x 8 pF: 40 pF
damping branch} 1305 255 0 0 0.2 0.2 {}
T {Wire loads} 0 480 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 570 0 0 {name=l201 sig_type=std_logic lab=colp}
C {lab_pin.sym} 0 630 0 0 {name=l202 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
T {colp feed, 20 fF} 45 555 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l203 sig_type=std_logic lab=coln}
C {lab_pin.sym} 420 630 0 0 {name=l204 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 420 600 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
T {coln feed, 20 fF} 465 555 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 570 0 0 {name=l205 sig_type=std_logic lab=out}
C {lab_pin.sym} 840 630 0 0 {name=l206 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=C9 model=cparasitic C=30f spiceprefix=X}
T {output node, 30 fF} 885 555 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 570 0 0 {name=l207 sig_type=std_logic lab=rfout}
C {lab_pin.sym} 1260 630 0 0 {name=l208 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1260 600 0 0 {name=C10 model=cparasitic C=80f spiceprefix=X}
T {DC block plate
and pad route, 80 fF} 1305 555 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 570 0 0 {name=l209 sig_type=std_logic lab=trap}
C {lab_pin.sym} 1680 630 0 0 {name=l210 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1680 600 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
T {trap node, 20 fF} 1725 555 0 0 0.2 0.2 {}
