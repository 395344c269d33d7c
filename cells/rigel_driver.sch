v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_driver.sch  Degenerated npn13G2 pair on split tails
==============================================================================} -40 -160 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=vb_tail}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=gnd}
T {Differential pair} 0 -60 0 0 0.3 0.3 {}
T {Crossed collectors, so outp follows inp} 0 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 30 0 0 {name=l8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 60 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 90 0 0 {name=l10 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 120 60 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=7}
T {Nx=7: 0.2 mA/Nx at rest,
0.4 mA/Nx at full swing} 145 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 30 0 0 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 60 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 90 0 0 {name=l14 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 520 60 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=7}
T {Split tails} 0 180 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 250 0 0 {name=l16 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 80 280 0 0 {name=l17 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 120 310 0 0 {name=l18 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 280 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 280 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=7}
T {Nx=7, two a side: 1.4 mA a side
at 100 uA/Nx from vb_tail} 145 235 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 250 0 0 {name=l20 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 280 280 0 0 {name=l21 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 320 310 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 280 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 280 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} 520 250 0 0 {name=l24 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 480 280 0 0 {name=l25 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 520 310 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 280 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 280 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} 720 250 0 0 {name=l28 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 680 280 0 0 {name=l29 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 720 310 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 720 280 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 280 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=7}
T {Degeneration and loads} 0 400 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 470 0 0 {name=l32 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 100 530 0 0 {name=l33 sig_type=std_logic lab=emit_n}
C {sg13g2_pr/rppd.sym} 100 500 0 0 {name=R1 w=2e-6 l=0.96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {160 ohm: 1 dB point near
0.4 V peak at the bases} 145 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 470 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 530 0 0 {name=l35 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R2 w=2e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {250 ohm: 0.35 V drop leaves
headroom for the swing at 1.4 V} 445 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 470 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 530 0 0 {name=l37 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=R3 w=2e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l46 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 1000 530 0 0 {name=l47 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=R4 w=0.5e-6 l=96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 kohm: DC path for each
emitter in power-down} 1045 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 470 0 0 {name=l48 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 1200 530 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R5 w=0.5e-6 l=96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Wire loads} 0 620 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 690 0 0 {name=l38 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 100 750 0 0 {name=l39 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 100 720 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {wire emit_p} 145 675 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 690 0 0 {name=l40 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 300 750 0 0 {name=l41 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 720 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {wire emit_n} 345 675 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 690 0 0 {name=l42 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 750 0 0 {name=l43 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 500 720 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
T {wire outp} 545 675 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 690 0 0 {name=l44 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 750 0 0 {name=l45 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 700 720 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
T {wire outn} 745 675 0 0 0.2 0.2 {}
