v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_input_match.sch  Series C, shunt L match to 100 ohm
==============================================================================} -600 -400 0 0 0.3 0.3 {}
T {wire load} -500 -130 0 1 0.2 0.2 {}
T {wire load} -500 190 0 1 0.2 0.2 {}
T {0.36 pF series arm} -390 -200 0 1 0.2 0.2 {}
T {2 kohm base feed, loads
the match little, base
current drops 5 mV} -160 -75 0 1 0.2 0.2 {}
T {18.3 nH shunt arm
tunes out the bases} 150 25 0 0 0.2 0.2 {}
N -480 -160 -480 -140 {}
N -480 160 -480 180 {}
N -480 240 -480 280 {}
N -480 280 -600 280 {}
N -600 -160 -480 -160 {}
N -480 -160 -370 -160 {}
N -310 -160 -140 -160 {}
N -140 -160 120 -160 {}
N 120 -160 320 -160 {}
N -600 160 -480 160 {}
N -480 160 -370 160 {}
N -310 160 -140 160 {}
N -140 160 120 160 {}
N 120 160 320 160 {}
N -140 -160 -140 -90 {}
N -140 -30 -140 0 {}
N -140 0 -140 30 {}
N -140 90 -140 160 {}
N -600 0 -140 0 {}
N 120 -160 120 -30 {}
N 120 30 120 160 {}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=rfin_p}
C {ipin.sym} -600 160 0 0 {name=p2 lab=rfin_n}
C {opin.sym} 320 -160 0 0 {name=p3 lab=inp}
C {opin.sym} 320 160 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 0 0 0 {name=p5 lab=vb_in}
C {iopin.sym} -600 280 0 1 {name=p6 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -480 -110 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -480 210 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -480 -80 1 1 {name=l1 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -340 -160 3 0 {name=C1 model=cap_cmim w=15.4e-6 l=15.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -340 160 3 0 {name=C2 model=cap_cmim w=15.4e-6 l=15.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -140 -60 2 1 {name=R1 w=0.5e-6 l=3.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -140 60 0 0 {name=R2 w=0.5e-6 l=3.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {rigel_inductor.sym} 120 0 0 0 {name=L1 spiceprefix=X l=18.3n}
C {lab_pin.sym} 140 0 0 1 {name=l2 sig_type=std_logic lab=gnd}
