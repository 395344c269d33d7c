v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_bias.sch  Follower-buffered npn13G2 mirror with power-down
==============================================================================} -1500 -640 0 0 0.3 0.3 {}
T {Reference and follower loop} -1460 -520 0 0 0.3 0.3 {}
T {wire
load} -1305 -150 0 0 0.2 0.2 {}
T {5.8 pF
dominant pole
unity gain
near 60 MHz} -1425 40 0 0 0.2 0.2 {}
T {W = 10u sinks iref
at under 50 mV} -1190 100 0 0 0.2 0.2 {}
T {W = 20u, Vgs near 0.85 V at
100 uA keeps ref_c below 1.0 V} -1120 -320 0 0 0.2 0.2 {}
T {wire
load} -1120 0 0 1 0.2 0.2 {}
T {Nx = 1 at 100 uA
the unit of vb_tail} -1000 40 0 0 0.2 0.2 {}
T {Nx = 2 for 0.5 mA in hold
(0.25 mA/Nx)} -680 -300 0 0 0.2 0.2 {}
T {0.6 kohm, vb_out 30 mV above
vb_tail for base drop} -470 -95 0 0 0.2 0.2 {}
T {wire load} -825 -80 0 0 0.2 0.2 {}
T {20 kohm
follower
load, 40 uA} -425 110 0 0 0.2 0.2 {}
T {1.35 pF with R1
rolls off the driver
common-mode path} -225 110 0 0 0.2 0.2 {}
T {wire
load} -105 110 0 0 0.2 0.2 {}
T {Mirror and outputs} 100 -520 0 0 0.3 0.3 {}
T {mirror input} 150 -390 0 1 0.2 0.2 {}
T {twice M2, 70 uA
low Vsd at -40 C} 340 -390 0 0 0.2 0.2 {}
T {wire load} 95 -80 0 0 0.2 0.2 {}
T {Nx = 1, degenerated
about 35 uA} 180 40 0 0 0.2 0.2 {}
T {1 kohm cuts the
mirror current
to 35 uA} 175 180 0 0 0.2 0.2 {}
T {21 kohm, ratio 1.40,
driver emitters near
0.2 V for headroom} 432 -234 0 0 0.2 0.2 {}
T {Nx = 1 Vbe multiplier
20 uA load margin} 560 -20 0 0 0.2 0.2 {}
T {53 kohm
15 uA
divider} 435 110 0 0 0.2 0.2 {}
T {0.6 pF
vb_in bypass} 755 310 0 0 0.2 0.2 {}
T {wire load} 875 310 0 0 0.2 0.2 {}
T {14 x M2, 0.49 mA into the output
stage mirror, the most the hold
clamps can draw} 860 -390 0 0 0.2 0.2 {}
T {wire load} 955 -150 0 0 0.2 0.2 {}
T {Power-down} -1460 460 0 0 0.3 0.3 {}
T {weak inverter on vdd
L = 1u for low leakage} -1290 560 0 0 0.2 0.2 {}
T {26 kohm} -1100 660 0 0 0.2 0.2 {}
T {1.35 pF, 35 ns, slower
than the hold clamps} -1025 920 0 0 0.2 0.2 {}
T {wire load} -845 920 0 0 0.2 0.2 {}
T {Supply bypass} -540 460 0 0 0.3 0.3 {}
T {10 pF and 17 ohm a branch, 40 pF with 4.3 ohm
damps the 1 nH package feed near 0.8 GHz} -380 450 0 0 0.2 0.2 {}
N -1500 -240 -1200 -240 {}
N -1200 -240 -1020 -240 {}
N -1020 -240 -780 -240 {}
N -1440 -180 -1440 400 {}
N -1320 -180 -1320 400 {}
N -1200 -240 -1200 -200 {}
N -1200 -170 -1200 400 {}
N -1020 -240 -1020 -200 {}
N -1020 -170 -990 -170 {}
N -990 -170 -990 -120 {}
N -1020 -140 -1020 -80 {}
N -1020 -80 -1020 -30 {}
N -1100 -80 -1020 -80 {}
N -1020 0 -1020 400 {}
N -740 -400 -740 -270 {}
N -740 -240 -710 -240 {}
N -740 -210 -740 -170 {}
N -740 -170 -660 -170 {}
N -840 -170 -740 -170 {}
N -660 -110 -560 -110 {}
N -560 -110 -560 -90 {}
N -560 -30 -560 0 {}
N -980 0 -560 0 {}
N -560 0 -440 0 {}
N -440 0 -240 0 {}
N -240 0 -120 0 {}
N -120 0 -20 0 {}
N -20 0 120 0 {}
N -440 0 -440 30 {}
N -440 90 -440 400 {}
N -240 0 -240 30 {}
N -240 90 -240 400 {}
N -120 0 -120 30 {}
N -120 90 -120 400 {}
N -20 0 -20 110 {}
N -20 140 -20 400 {}
N 160 -400 160 -320 {}
N 320 -400 320 -320 {}
N 820 -400 820 -320 {}
N 160 -290 160 -200 {}
N 160 -200 160 -140 {}
N 160 -140 160 -30 {}
N 200 -320 220 -320 {}
N 220 -320 280 -320 {}
N 220 -320 220 -200 {}
N 160 -200 220 -200 {}
N 80 -140 160 -140 {}
N 160 0 190 0 {}
N 160 30 160 90 {}
N 160 150 160 400 {}
N 320 -290 320 -240 {}
N 320 -240 420 -240 {}
N 420 -240 540 -240 {}
N 540 -240 620 -240 {}
N 620 -240 620 200 {}
N 620 200 740 200 {}
N 740 200 860 200 {}
N 860 200 1180 200 {}
N 420 -240 420 -180 {}
N 540 -240 540 -90 {}
N 420 -120 420 -60 {}
N 420 -60 500 -60 {}
N 360 -60 420 -60 {}
N 360 -60 360 -30 {}
N 420 -60 420 30 {}
N 420 90 420 400 {}
N 360 0 360 400 {}
N 540 -60 540 400 {}
N 740 200 740 230 {}
N 740 290 740 400 {}
N 860 200 860 230 {}
N 860 290 860 400 {}
N 820 -290 820 -220 {}
N 820 -220 1180 -220 {}
N -1500 -400 -740 -400 {}
N -740 -400 160 -400 {}
N 160 -400 320 -400 {}
N 320 -400 820 -400 {}
N -1500 400 -1440 400 {}
N -1440 400 -1320 400 {}
N -1320 400 -1200 400 {}
N -1200 400 -1020 400 {}
N -1020 400 -440 400 {}
N -440 400 -240 400 {}
N -240 400 -120 400 {}
N -120 400 -20 400 {}
N -20 400 160 400 {}
N 160 400 360 400 {}
N 360 400 420 400 {}
N 420 400 540 400 {}
N 540 400 740 400 {}
N 740 400 860 400 {}
N -1300 520 -1300 620 {}
N -1300 760 -1300 960 {}
N -1380 620 -1340 620 {}
N -1380 620 -1380 690 {}
N -1380 690 -1380 760 {}
N -1380 760 -1340 760 {}
N -1500 690 -1380 690 {}
N -1300 650 -1300 690 {}
N -1300 690 -1300 730 {}
N -1300 690 -1160 690 {}
N -1160 750 -1160 860 {}
N -1160 860 -740 860 {}
N -1040 920 -1040 960 {}
N -860 920 -860 960 {}
N -500 520 -500 550 {}
N -500 610 -500 650 {}
N -500 710 -500 960 {}
N -300 520 -300 550 {}
N -300 610 -300 720 {}
N -300 780 -300 960 {}
N -100 520 -100 550 {}
N -100 610 -100 790 {}
N -100 850 -100 960 {}
N 100 520 100 550 {}
N 100 610 100 860 {}
N 100 920 100 960 {}
N -1420 520 -1300 520 {}
N -1300 520 -500 520 {}
N -500 520 -300 520 {}
N -300 520 -100 520 {}
N -100 520 100 520 {}
N -1420 960 -1300 960 {}
N -1300 960 -1040 960 {}
N -1040 960 -860 960 {}
N -860 960 -500 960 {}
N -500 960 -300 960 {}
N -300 960 -100 960 {}
N -100 960 100 960 {}
C {iopin.sym} -1500 -240 0 1 {name=p7 lab=iref}
C {ipin.sym} -1500 690 0 0 {name=p8 lab=run_bias}
C {opin.sym} 1180 200 0 0 {name=p9 lab=vb_in}
C {opin.sym} 1180 0 0 0 {name=p10 lab=vb_tail}
C {opin.sym} 1180 -220 0 0 {name=p11 lab=vb_out}
C {iopin.sym} -1500 -400 0 1 {name=p12 lab=vdd}
C {iopin.sym} -1500 400 0 1 {name=p13 lab=gnd}
C {iopin.sym} -660 -170 0 0 {name=p14 lab=loop_a}
C {iopin.sym} -660 -110 0 1 {name=p15 lab=loop_b}
C {sg13g2_pr/cap_cmim.sym} -1440 -210 0 0 {name=C1 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1320 -210 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1220 -170 0 0 {name=M6 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1040 -170 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=17u pd=11.4u}
C {sg13g2_pr/npn13G2.sym} -1000 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cpara.sym} -1100 -50 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -760 -240 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} -560 -60 0 0 {name=R1 w=0.5e-6 l=1.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -840 -140 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -1240 -170 0 0 {name=l1 sig_type=std_logic lab=pd}
C {lab_pin.sym} -1060 -170 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -990 -120 1 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1100 -80 0 0 {name=l4 sig_type=std_logic lab=ref_c}
C {lab_pin.sym} -1100 -20 1 1 {name=l5 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -710 -240 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -840 -110 1 1 {name=l7 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} -440 60 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -240 60 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -120 60 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 140 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -560 0 1 1 {name=l8 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} -60 140 0 0 {name=l9 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -320 0 1 {name=M2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.36p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -320 0 0 {name=M3 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=14u pd=9.36u}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -320 0 0 {name=M9 l=0.45u w=112u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.4p ad=19p ps=70.2u pd=65.5u}
C {sg13g2_pr/rppd.sym} 160 120 0 0 {name=R4 w=0.5e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 80 -110 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 -200 0 1 {name=l10 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 80 -80 1 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 190 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 160 60 0 0 {name=l13 sig_type=std_logic lab=q3_e}
C {sg13g2_pr/rppd.sym} 420 -150 0 0 {name=R5 w=0.5e-6 l=41.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 520 -60 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 420 60 0 0 {name=R6 w=0.5e-6 l=102e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cmim.sym} 740 260 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 260 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 360 -60 1 0 {name=l14 sig_type=std_logic lab=vs_b}
C {lab_pin.sym} 320 0 0 0 {name=l15 sig_type=std_logic lab=pd}
C {sg13g2_pr/cap_cpara.sym} 940 -190 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 780 -320 0 0 {name=l16 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 940 -160 1 1 {name=l17 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1320 620 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1320 760 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/rppd.sym} -1160 720 0 0 {name=R7 w=0.5e-6 l=50e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1040 890 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -860 890 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -1420 520 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1420 960 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1220 690 1 1 {name=l20 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -740 860 0 1 {name=l21 sig_type=std_logic lab=pd}
C {sg13g2_pr/cap_cmim.sym} -500 580 0 0 {name=C6 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -500 680 0 0 {name=R8 w=10e-6 l=0.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 610 0 0 {name=l22 sig_type=std_logic lab=bypass_1}
C {sg13g2_pr/cap_cmim.sym} -300 580 0 0 {name=C7 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 750 0 0 {name=R9 w=10e-6 l=0.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 610 0 0 {name=l23 sig_type=std_logic lab=bypass_2}
C {sg13g2_pr/cap_cmim.sym} -100 580 0 0 {name=C8 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 820 0 0 {name=R10 w=10e-6 l=0.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 610 0 0 {name=l24 sig_type=std_logic lab=bypass_3}
C {sg13g2_pr/cap_cmim.sym} 100 580 0 0 {name=C9 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 890 0 0 {name=R11 w=10e-6 l=0.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 610 0 0 {name=l25 sig_type=std_logic lab=bypass_4}
