v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_output_stage.sch  Class-AB npn13G2 pair with hold clamps
==============================================================================} -1100 -1000 0 0 0.3 0.3 {}
T {Hold control} -1060 -900 0 0 0.3 0.3 {}
T {inverter on vdd
about 50 uA into
the gate RC} -980 -770 0 1 0.2 0.2 {}
T {30 kohm with the 96 fF of
C3, about 6 ns gate ramp} -690 -740 0 0 0.2 0.2 {}
T {wire load} -425 -520 0 0 0.2 0.2 {}
T {Base bias mirror} -1060 -80 0 0 0.3 0.3 {}
T {3.7 kohm, 16/3 of R1. Its base-current drop
matches the pair, so the quiescent tracks beta} -960 -50 0 0 0.2 0.2 {}
T {Nx = 3 at the pair density
16:3 sets about 2.3 mA a side} -685 130 0 0 0.2 0.2 {}
T {wire load} -1005 100 0 0 0.2 0.2 {}
T {0.6 pF common-mode
filter at the mirror} -505 100 0 0 0.2 0.2 {}
T {wire load} -785 190 0 0 0.2 0.2 {}
T {wire load} -980 -135 0 0 0.2 0.2 {}
T {wire load} -240 -125 0 0 0.2 0.2 {}
T {wire load} 520 -225 0 0 0.2 0.2 {}
T {wire load} -980 405 0 0 0.2 0.2 {}
T {wire load} -240 415 0 0 0.2 0.2 {}
T {wire load} 520 315 0 0 0.2 0.2 {}
T {Output pair, two Nx = 8 a side} 60 -390 0 0 0.3 0.3 {}
T {about 35 mA peak a side
at P1dB, 2.2 mA/Nx} 200 -160 0 0 0.2 0.2 {}
T {W = 10u holds the base under RF drive} -60 -65 0 0 0.2 0.2 {}
T {1.35 pF, eight times
the base capacitance} -900 -130 0 0 0.2 0.2 {}
T {700 ohm RF shunt at each
base against 20 mV of
rectified base-current drop} -360 10 0 0 0.2 0.2 {}
N -1100 -800 -900 -800 {}
N -900 -800 -900 -720 {}
N -900 -620 -900 -480 {}
N -900 -690 -900 -670 {}
N -900 -670 -900 -650 {}
N -960 -720 -940 -720 {}
N -960 -720 -960 -670 {}
N -960 -670 -960 -620 {}
N -960 -620 -940 -620 {}
N -1100 -670 -960 -670 {}
N -900 -670 -700 -670 {}
N -700 -610 -700 -580 {}
N -700 -580 -300 -580 {}
N -900 -480 -580 -480 {}
N -580 -480 -440 -480 {}
N -580 -520 -580 -480 {}
N -440 -520 -440 -480 {}
N -1100 0 -860 0 {}
N -860 0 -700 0 {}
N -700 0 -380 0 {}
N -860 0 -860 20 {}
N -700 0 -700 50 {}
N -860 80 -800 80 {}
N -800 80 -740 80 {}
N -800 80 -800 120 {}
N -700 80 -700 110 {}
N -380 -110 -380 0 {}
N -380 0 -380 110 {}
N -380 -220 -380 -170 {}
N -380 170 -380 320 {}
N -1100 -220 -1000 -220 {}
N -1000 -220 -890 -220 {}
N -1000 -220 -1000 -200 {}
N -830 -220 -380 -220 {}
N -380 -220 -260 -220 {}
N -260 -220 -60 -220 {}
N -60 -220 100 -220 {}
N -260 -220 -260 -190 {}
N -60 -220 -60 -180 {}
N 240 -220 300 -220 {}
N -60 -150 -60 -80 {}
N 140 -220 140 -80 {}
N 140 -320 140 -250 {}
N 340 -220 340 -80 {}
N 340 -320 340 -250 {}
N 140 -320 340 -320 {}
N 340 -320 500 -320 {}
N 500 -320 700 -320 {}
N 500 -320 500 -290 {}
N 500 -230 500 -80 {}
N -260 -130 -260 -80 {}
N -260 -80 -60 -80 {}
N -60 -80 140 -80 {}
N 140 -80 340 -80 {}
N 340 -80 500 -80 {}
N -1100 320 -1000 320 {}
N -1000 320 -890 320 {}
N -1000 320 -1000 340 {}
N -830 320 -380 320 {}
N -380 320 -260 320 {}
N -260 320 -60 320 {}
N -60 320 100 320 {}
N -260 320 -260 350 {}
N -60 320 -60 360 {}
N 240 320 300 320 {}
N -60 390 -60 460 {}
N 140 320 140 460 {}
N 140 220 140 290 {}
N 340 320 340 460 {}
N 340 220 340 290 {}
N 140 220 340 220 {}
N 340 220 500 220 {}
N 500 220 700 220 {}
N 500 220 500 250 {}
N 500 310 500 460 {}
N -260 410 -260 460 {}
N -260 460 -60 460 {}
N -60 460 140 460 {}
N 140 460 340 460 {}
N 340 460 500 460 {}
N -1000 400 -1000 460 {}
N -1100 460 -1000 460 {}
N -1000 460 -260 460 {}
C {ipin.sym} -1100 -220 0 0 {name=p7 lab=drvp}
C {ipin.sym} -1100 320 0 0 {name=p8 lab=drvn}
C {iopin.sym} 700 -320 0 0 {name=p9 lab=colp}
C {iopin.sym} 700 220 0 0 {name=p10 lab=coln}
C {ipin.sym} -1100 0 0 0 {name=p11 lab=vb_out}
C {ipin.sym} -1100 -670 0 0 {name=p12 lab=run_output}
C {iopin.sym} -1100 -800 0 1 {name=p13 lab=vdd}
C {iopin.sym} -1100 460 0 1 {name=p14 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -920 -720 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -620 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/rppd.sym} -700 -640 0 0 {name=R3 w=0.5e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -780 -670 1 0 {name=l1 sig_type=std_logic lab=hold_n}
C {sg13g2_pr/cap_cmim.sym} -580 -550 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -440 -550 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 -580 0 1 {name=l2 sig_type=std_logic lab=hold}
C {lab_pin.sym} -900 -480 1 1 {name=l3 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -1020 30 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/rppd.sym} -860 50 0 1 {name=RR w=0.5e-6 l=7.06e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -720 80 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/cap_cpara.sym} -800 150 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -520 30 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 80 1 0 {name=l4 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} -1020 60 1 1 {name=l5 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -520 60 1 1 {name=l6 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -800 180 1 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -700 110 1 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} -380 -140 2 0 {name=R1 w=1e-6 l=2.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -380 140 0 0 {name=R2 w=1e-6 l=2.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -1000 -170 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -860 -220 3 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -260 -160 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -150 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
C {sg13g2_pr/npn13G2.sym} 120 -220 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 320 -220 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/cap_cpara.sym} 500 -260 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 240 -220 0 0 {name=l9 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -260 -220 1 0 {name=l10 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -100 -150 0 0 {name=l11 sig_type=std_logic lab=hold}
C {lab_pin.sym} -1000 -140 1 1 {name=l12 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -260 -80 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -1000 370 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -860 320 3 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -260 380 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 390 0 0 {name=M2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
C {sg13g2_pr/npn13G2.sym} 120 320 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 320 320 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/cap_cpara.sym} 500 280 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 240 320 0 0 {name=l14 sig_type=std_logic lab=base_n}
C {lab_pin.sym} -260 320 1 0 {name=l15 sig_type=std_logic lab=base_n}
C {lab_pin.sym} -100 390 0 0 {name=l16 sig_type=std_logic lab=hold}
