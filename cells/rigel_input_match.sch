v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_input_match.sch  Series C, shunt L match to 100 ohm
==============================================================================} -40 -160 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=rfin_p}
C {ipin.sym} -200 40 0 0 {name=p2 lab=rfin_n}
C {opin.sym} -200 80 0 0 {name=p3 lab=inp}
C {opin.sym} -200 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=vb_in}
C {iopin.sym} -200 200 0 0 {name=p6 lab=gnd}
T {L match} 0 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 30 0 0 {name=l7 sig_type=std_logic lab=rfin_p}
C {lab_pin.sym} 100 90 0 0 {name=l8 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=C1 model=cap_cmim w=15.4e-6 l=15.4e-6 m=1 spiceprefix=X}
T {0.36 pF: series arm of the match} 145 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 30 0 0 {name=l9 sig_type=std_logic lab=rfin_n}
C {lab_pin.sym} 400 90 0 0 {name=l10 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=C2 model=cap_cmim w=15.4e-6 l=15.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 700 90 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 60 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {rigel_inductor.sym} 700 60 0 0 {name=L1 spiceprefix=X l=18.3n}
T {18.3 nH across the pair:
shunt arm, tunes out the bases} 745 15 0 0 0.2 0.2 {}
T {Base feeds} 0 180 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 250 0 0 {name=l14 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 100 310 0 0 {name=l15 sig_type=std_logic lab=inp}
C {sg13g2_pr/rppd.sym} 100 280 0 0 {name=R1 w=0.5e-6 l=3.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2 kohm: loads the match little,
base current drops about 5 mV} 145 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 250 0 0 {name=l16 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 400 310 0 0 {name=l17 sig_type=std_logic lab=inn}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=R2 w=0.5e-6 l=3.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Wire loads} 0 400 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 470 0 0 {name=l18 sig_type=std_logic lab=rfin_p}
C {lab_pin.sym} 100 530 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 100 500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
T {wire rfin_p} 145 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 470 0 0 {name=l20 sig_type=std_logic lab=rfin_n}
C {lab_pin.sym} 300 530 0 0 {name=l21 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
T {wire rfin_n} 345 455 0 0 0.2 0.2 {}
