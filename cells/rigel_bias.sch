v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_bias.sch  Follower-buffered npn13G2 mirror with switched rails
==============================================================================} -1500 -800 0 0 0.3 0.3 {}
T {Reference and follower loop} -1460 -680 0 0 0.3 0.3 {}
T {5.8 pF
dominant pole
unity gain
near 60 MHz} -1425 40 0 0 0.2 0.2 {}
T {W = 10u sinks iref
at under 50 mV} -1190 100 0 0 0.2 0.2 {}
T {W = 20u, Vgs near 0.85 V at
100 uA keeps ref_c below 1.0 V} -1120 -320 0 0 0.2 0.2 {}
T {Nx = 1 at 100 uA
the unit of vb_tail} -1000 40 0 0 0.2 0.2 {}
T {Nx = 2, about 60 uA
collector on the
switched vdd_follower} -725 -345 0 0 0.2 0.2 {}
T {0.6 kohm, vb_out 30 mV above
vb_tail for base drop} -470 -95 0 0 0.2 0.2 {}
T {20 kohm
follower
load, 40 uA} -425 110 0 0 0.2 0.2 {}
T {1.35 pF with R1
rolls off the driver
common-mode path} -225 110 0 0 0.2 0.2 {}
T {Mirror and outputs} 100 -680 0 0 0.3 0.3 {}
T {mirror input} 150 -390 0 1 0.2 0.2 {}
T {twice M2, 70 uA
low Vsd at -40 C} 540 -390 0 0 0.2 0.2 {}
T {Nx = 1, degenerated
about 35 uA} 180 40 0 0 0.2 0.2 {}
T {1 kohm cuts the
mirror current
to 35 uA} 175 180 0 0 0.2 0.2 {}
T {21 kohm, ratio 1.40,
driver emitters near
0.2 V for headroom} 632 -234 0 0 0.2 0.2 {}
T {Nx = 1 Vbe multiplier
20 uA load margin} 760 -20 0 0 0.2 0.2 {}
T {53 kohm
15 uA
divider} 635 110 0 0 0.2 0.2 {}
T {0.6 pF
vb_in bypass} 955 310 0 0 0.2 0.2 {}
T {14 x M2, 0.49 mA into the output
stage mirror, the most the hold
clamps can draw} 1060 -390 0 0 0.2 0.2 {}
T {W = 20u, 70 mV at
100 uA, ss, 85 C} -665 -530 0 0 0.2 0.2 {}
T {L = 4u keeper, weak,
so the follower never
saturates hard into it} -540 -290 0 0 0.2 0.2 {}
T {parts Q3 from the
floating mirror gate
in power-down} 235 -175 0 0 0.2 0.2 {}
T {keeper} 400 -40 0 0 0.2 0.2 {}
T {L = 4u holds vb_tail
once M6 has turned
the follower off} -10 200 0 0 0.2 0.2 {}
T {W = 2400u, under 40 mV
at 6 mA, ss, 1.4 V, 85 C} 1375 -540 0 0 0.2 0.2 {}
T {L = 4u keeper holds the
driver collectors at ground
against the header leakage} 1380 -320 0 0 0.2 0.2 {}
T {Power-down} -1460 480 0 0 0.3 0.3 {}
T {M18 closes only once the mirror runs and opens before pd closes the switches. M20 closes
while iref charges and opens with the switches, so no collector stands at vdd with its emitter at ground.} -1460 515 0 0 0.2 0.2 {}
T {W = 4u, L = 0.4u, so R7 and C5
set the rise of pd, 0.7 V within
about 35 ns of run_bias} -1290 580 0 0 0.2 0.2 {}
T {26 kohm on the
rising side only} -1140 795 0 0 0.2 0.2 {}
T {W = 2u releases the
bias within 25 ns
of run_bias} -1290 1075 0 0 0.2 0.2 {}
T {1.35 pF, the switches
close after M18 opens} -1140 1075 0 0 0.2 0.2 {}
T {slow side} -780 600 0 0 0.2 0.2 {}
T {160 kohm with C15, M20
closes about 0.1 us after
pd falls, while iref charges} -640 760 0 0 0.2 0.2 {}
T {W = 4u resets with
the bias switches} -780 1075 0 0 0.2 0.2 {}
T {1 pF} -585 960 0 0 0.2 0.2 {}
T {squares the ramp} -390 600 0 0 0.2 0.2 {}
T {pd_b for M29 and M33} 130 600 0 0 0.2 0.2 {}
T {holds p_gate at vdd
in power-down} 300 550 0 0 0.2 0.2 {}
T {Driver rail delay} 440 480 0 0 0.3 0.3 {}
T {weak inverter
1 um by 1 um} 535 600 0 0 0.2 0.2 {}
T {half of M2, charges C10
only while the mirror runs,
so the delay starts when
the bias is up} 755 575 0 0 0.2 0.2 {}
T {W = 4u clears C10
within 3 ns at
power-down} 755 1075 0 0 0.2 0.2 {}
T {1 pF, the driver rail
closes about 0.1 us
after the mirror starts} 895 1120 0 0 0.2 0.2 {}
T {squares the ramp} 1075 600 0 0 0.2 0.2 {}
T {W = 10u, M18 opens
over about 15 ns} 1515 600 0 0 0.2 0.2 {}
T {W = 2u, M18 closes
over about 20 ns} 1515 1075 0 0 0.2 0.2 {}
T {Supply bypass} -1460 1180 0 0 0.3 0.3 {}
T {10 pF and 17 ohm a branch, 40 pF with 4.3 ohm damps the 1 nH package feed near 0.8 GHz} -1460 1210 0 0 0.2 0.2 {}
T {two 58 um halves, 10 pF} -1360 1555 0 0 0.2 0.2 {}
T {two 58 um halves, 10 pF} -600 1555 0 0 0.2 0.2 {}
T {two 58 um halves, 10 pF} 160 1555 0 0 0.2 0.2 {}
T {two 58 um halves, 10 pF} 920 1555 0 0 0.2 0.2 {}
T {17 ohm at the kit's
0.5 um minimum length} -1185 1580 0 0 0.2 0.2 {}
N -1500 -240 -1200 -240 {}
N -1200 -240 -1020 -240 {}
N -1020 -240 -780 -240 {}
N -1440 -180 -1440 400 {}
N -1200 -240 -1200 -200 {}
N -1200 -170 -1200 400 {}
N -1020 -240 -1020 -200 {}
N -1020 -170 -990 -170 {}
N -990 -170 -990 -120 {}
N -1020 -140 -1020 -80 {}
N -1020 -80 -1020 -30 {}
N -1100 -80 -1020 -80 {}
N -1020 0 -1020 400 {}
N -740 -240 -710 -240 {}
N -740 -210 -740 -170 {}
N -740 -170 -660 -170 {}
N -660 -110 -560 -110 {}
N -560 -110 -560 -90 {}
N -560 -30 -560 0 {}
N -980 0 -560 0 {}
N -560 0 -440 0 {}
N -440 0 -240 0 {}
N -240 0 -20 0 {}
N -20 0 120 0 {}
N -440 0 -440 30 {}
N -440 90 -440 400 {}
N -240 0 -240 30 {}
N -240 90 -240 400 {}
N -20 0 -20 110 {}
N -20 140 -20 400 {}
N 160 -560 160 -320 {}
N 520 -560 520 -320 {}
N 1020 -560 1020 -320 {}
N 160 -290 160 -200 {}
N 200 -320 220 -320 {}
N 220 -320 220 -200 {}
N 160 -200 220 -200 {}
N 160 0 190 0 {}
N 160 30 160 90 {}
N 160 150 160 400 {}
N 520 -290 520 -240 {}
N 520 -240 620 -240 {}
N 620 -240 740 -240 {}
N 740 -240 820 -240 {}
N 820 -240 820 200 {}
N 820 200 940 200 {}
N 940 200 1500 200 {}
N 620 -240 620 -180 {}
N 740 -240 740 -90 {}
N 620 -120 620 -60 {}
N 620 -60 700 -60 {}
N 560 -60 620 -60 {}
N 560 -60 560 -30 {}
N 620 -60 620 30 {}
N 620 90 620 400 {}
N 560 0 560 400 {}
N 740 -60 740 400 {}
N 940 200 940 230 {}
N 940 290 940 400 {}
N 1020 -290 1020 -220 {}
N 1020 -220 1500 -220 {}
N -1500 -560 -740 -560 {}
N -740 -560 160 -560 {}
N 160 -560 520 -560 {}
N 520 -560 1020 -560 {}
N -1500 400 -1440 400 {}
N -1440 400 -1200 400 {}
N -1200 400 -1020 400 {}
N -1020 400 -440 400 {}
N -440 400 -240 400 {}
N -240 400 -20 400 {}
N -20 400 160 400 {}
N 160 400 560 400 {}
N 560 400 620 400 {}
N 620 400 740 400 {}
N 740 400 940 400 {}
N -740 -560 -740 -490 {}
N -740 -460 -740 -400 {}
N -740 -400 -740 -270 {}
N -740 -400 -560 -400 {}
N -560 -400 -380 -400 {}
N -560 -370 -560 -320 {}
N 160 -200 160 -180 {}
N 160 -150 200 -150 {}
N 200 -150 200 -120 {}
N 160 -120 160 -60 {}
N 160 -60 160 -30 {}
N 160 -60 340 -60 {}
N 340 -30 340 20 {}
N 220 -320 480 -320 {}
N 1020 -560 1300 -560 {}
N 1300 -560 1300 -490 {}
N 1300 -460 1300 -420 {}
N 1300 -420 1360 -420 {}
N 1360 -420 1500 -420 {}
N 1360 -390 1360 -340 {}
N -1500 660 -1300 660 {}
N -1500 1060 -1300 1060 {}
N -1300 660 -1300 710 {}
N -1300 740 -1300 765 {}
N -1300 765 -1300 790 {}
N -1300 850 -1300 890 {}
N -1300 890 -1300 920 {}
N -1300 950 -1300 1060 {}
N -1380 710 -1340 710 {}
N -1380 950 -1340 950 {}
N -1380 710 -1380 830 {}
N -1380 830 -1380 950 {}
N -1500 830 -1380 830 {}
N -1120 950 -1120 1060 {}
N -800 660 -800 710 {}
N -800 740 -800 755 {}
N -800 755 -800 770 {}
N -800 830 -800 890 {}
N -800 890 -800 920 {}
N -800 950 -800 1060 {}
N -860 710 -840 710 {}
N -860 950 -840 950 {}
N -860 710 -860 890 {}
N -860 890 -860 950 {}
N -1300 890 -1120 890 {}
N -1120 890 -900 890 {}
N -900 890 -860 890 {}
N -600 950 -600 1060 {}
N -800 890 -700 890 {}
N -700 890 -600 890 {}
N -600 890 -520 890 {}
N -400 660 -400 760 {}
N -400 790 -400 890 {}
N -400 890 -400 960 {}
N -400 990 -400 1060 {}
N -460 760 -440 760 {}
N -460 990 -440 990 {}
N -460 760 -460 890 {}
N -460 890 -460 990 {}
N -520 890 -460 890 {}
N -400 890 -200 890 {}
N 120 660 120 760 {}
N 120 790 120 890 {}
N 120 890 120 960 {}
N 120 990 120 1060 {}
N 60 760 80 760 {}
N 60 990 80 990 {}
N 60 760 60 890 {}
N 60 890 60 990 {}
N 20 890 60 890 {}
N 120 890 200 890 {}
N 520 660 520 760 {}
N 520 790 520 890 {}
N 520 890 520 960 {}
N 520 990 520 1060 {}
N 460 760 480 760 {}
N 460 990 480 990 {}
N 460 760 460 890 {}
N 460 890 460 990 {}
N 400 890 460 890 {}
N 740 660 740 760 {}
N 740 790 740 890 {}
N 740 890 740 960 {}
N 740 990 740 1060 {}
N 520 890 660 890 {}
N 660 890 660 990 {}
N 660 990 700 990 {}
N 880 950 880 1060 {}
N 740 890 880 890 {}
N 880 890 940 890 {}
N 940 890 1000 890 {}
N 1060 660 1060 760 {}
N 1060 790 1060 890 {}
N 1060 890 1060 960 {}
N 1060 990 1060 1060 {}
N 1000 760 1020 760 {}
N 1000 990 1020 990 {}
N 1000 760 1000 890 {}
N 1000 890 1000 990 {}
N 1060 890 1160 890 {}
N 1160 890 1220 890 {}
N 1280 660 1280 760 {}
N 1280 790 1280 890 {}
N 1280 890 1280 960 {}
N 1280 990 1280 1060 {}
N 1220 760 1240 760 {}
N 1220 990 1240 990 {}
N 1220 760 1220 890 {}
N 1220 890 1220 990 {}
N 1280 890 1380 890 {}
N 1380 890 1440 890 {}
N 1500 660 1500 760 {}
N 1500 790 1500 890 {}
N 1500 890 1500 960 {}
N 1500 990 1500 1060 {}
N 1440 760 1460 760 {}
N 1440 990 1460 990 {}
N 1440 760 1440 890 {}
N 1440 890 1440 990 {}
N 1500 890 1700 890 {}
N -1500 1260 -1300 1260 {}
N -1500 1540 -1200 1540 {}
N -1300 1260 -1300 1290 {}
N -1100 1260 -1100 1290 {}
N -1300 1350 -1300 1380 {}
N -1300 1380 -1200 1380 {}
N -1200 1380 -1100 1380 {}
N -1100 1380 -1100 1350 {}
N -1200 1380 -1200 1410 {}
N -1200 1470 -1200 1540 {}
N -540 1260 -540 1290 {}
N -340 1260 -340 1290 {}
N -540 1350 -540 1380 {}
N -540 1380 -440 1380 {}
N -440 1380 -340 1380 {}
N -340 1380 -340 1350 {}
N -440 1380 -440 1410 {}
N -440 1470 -440 1540 {}
N 220 1260 220 1290 {}
N 420 1260 420 1290 {}
N 220 1350 220 1380 {}
N 220 1380 320 1380 {}
N 320 1380 420 1380 {}
N 420 1380 420 1350 {}
N 320 1380 320 1410 {}
N 320 1470 320 1540 {}
N 980 1260 980 1290 {}
N 1180 1260 1180 1290 {}
N 980 1350 980 1380 {}
N 980 1380 1080 1380 {}
N 1080 1380 1180 1380 {}
N 1180 1380 1180 1350 {}
N 1080 1380 1080 1410 {}
N 1080 1470 1080 1540 {}
N -1300 660 -800 660 {}
N -1300 1060 -1120 1060 {}
N -1300 1260 -1100 1260 {}
N -1200 1540 -440 1540 {}
N -800 660 -400 660 {}
N -1120 1060 -800 1060 {}
N -1100 1260 -540 1260 {}
N -440 1540 320 1540 {}
N -400 660 120 660 {}
N -540 1260 -340 1260 {}
N 320 1540 1080 1540 {}
N 120 660 320 660 {}
N 320 660 520 660 {}
N 320 660 320 760 {}
N 320 790 320 830 {}
N -800 1060 -600 1060 {}
N -340 1260 220 1260 {}
N 520 660 740 660 {}
N -600 1060 -400 1060 {}
N 220 1260 420 1260 {}
N 740 660 1060 660 {}
N -400 1060 120 1060 {}
N 420 1260 980 1260 {}
N 1060 660 1280 660 {}
N 980 1260 1180 1260 {}
N 1280 660 1500 660 {}
N 120 1060 520 1060 {}
N 520 1060 740 1060 {}
N 740 1060 880 1060 {}
N 880 1060 1060 1060 {}
N 1060 1060 1280 1060 {}
N 1280 1060 1500 1060 {}
C {iopin.sym} -1500 -240 0 1 {name=p1 lab=iref}
C {ipin.sym} -1500 830 0 0 {name=p2 lab=run_bias}
C {opin.sym} 1500 200 0 0 {name=p3 lab=vb_in}
C {opin.sym} 1500 0 0 0 {name=p4 lab=vb_tail}
C {opin.sym} 1500 -220 0 0 {name=p5 lab=vb_out}
C {opin.sym} 1500 -420 0 0 {name=p6 lab=vdd_driver}
C {iopin.sym} -1500 -560 0 1 {name=p7 lab=vdd}
C {iopin.sym} -1500 400 0 1 {name=p8 lab=gnd}
C {iopin.sym} -660 -170 0 0 {name=p9 lab=loop_a}
C {iopin.sym} -660 -110 0 1 {name=p10 lab=loop_b}
C {sg13g2_pr/cap_cmim.sym} -1440 -210 0 0 {name=C1 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1220 -170 0 0 {name=M6 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1040 -170 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=17u pd=11.4u}
C {sg13g2_pr/npn13G2.sym} -1000 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -760 -240 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} -560 -60 0 0 {name=R1 w=0.5e-6 l=1.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1240 -170 0 0 {name=l1 sig_type=std_logic lab=pd}
C {lab_pin.sym} -1060 -170 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -990 -120 1 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1100 -80 0 0 {name=l4 sig_type=std_logic lab=ref_c}
C {lab_pin.sym} -710 -240 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} -440 60 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -240 60 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 140 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -560 0 1 1 {name=l8 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} -60 140 0 0 {name=l9 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -320 0 1 {name=M2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.36p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -320 0 0 {name=M3 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=14u pd=9.36u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -320 0 0 {name=M9 l=0.45u w=112u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.4p ad=19p ps=70.2u pd=65.5u}
C {sg13g2_pr/rppd.sym} 160 120 0 0 {name=R4 w=0.5e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -200 0 1 {name=l10 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 190 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 160 60 0 0 {name=l13 sig_type=std_logic lab=q3_e}
C {sg13g2_pr/rppd.sym} 620 -150 0 0 {name=R5 w=0.5e-6 l=41.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 720 -60 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 620 60 0 0 {name=R6 w=0.5e-6 l=102e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cmim.sym} 940 260 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -60 1 0 {name=l14 sig_type=std_logic lab=vs_b}
C {lab_pin.sym} 520 0 0 0 {name=l15 sig_type=std_logic lab=pd}
C {lab_pin.sym} 980 -320 0 0 {name=l16 sig_type=std_logic lab=p_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 -490 0 0 {name=M20 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=17.04u pd=11.36u}
C {lab_pin.sym} -780 -490 0 0 {name=l26 sig_type=std_logic lab=follower_off}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 -370 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} -600 -370 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} -560 -320 1 1 {name=l28 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -380 -400 1 0 {name=l29 sig_type=std_logic lab=vdd_follower}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -150 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -150 0 0 {name=l31 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 200 -120 1 1 {name=l32 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 160 -60 0 0 {name=l33 sig_type=std_logic lab=q3_c}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -30 0 0 {name=M30 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 300 -30 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 20 1 1 {name=l35 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -490 0 0 {name=M18 l=0.4u w=2400u ng=240 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=411.4p ad=408p ps=1292.28u pd=1281.6u}
C {lab_pin.sym} 1260 -490 0 0 {name=l37 sig_type=std_logic lab=rail_off}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -390 0 0 {name=M19 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 -390 0 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1360 -340 1 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1500 660 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1500 1060 0 0 {name=l41 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1320 710 0 0 {name=M4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {sg13g2_pr/rppd.sym} -1300 820 0 0 {name=R7 w=0.5e-6 l=50e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1320 950 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1300 765 0 1 {name=l42 sig_type=std_logic lab=pd_charge}
C {sg13g2_pr/cap_cmim.sym} -1120 920 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 710 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/rppd.sym} -800 800 0 0 {name=R13 w=0.5e-6 l=307e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 950 0 0 {name=M25 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {lab_pin.sym} -800 755 0 1 {name=l43 sig_type=std_logic lab=follower_charge}
C {lab_pin.sym} -900 890 1 1 {name=l44 sig_type=std_logic lab=pd}
C {sg13g2_pr/cap_cmim.sym} -600 920 0 0 {name=C15 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 890 1 1 {name=l45 sig_type=std_logic lab=follower_delay}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 760 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 990 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} -200 890 0 1 {name=l46 sig_type=std_logic lab=follower_off}
C {lab_pin.sym} 20 890 0 0 {name=l47 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 760 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 990 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 200 890 0 1 {name=l48 sig_type=std_logic lab=pd_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 760 0 0 {name=M33 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 760 0 0 {name=l62 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 320 830 1 1 {name=l63 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 400 890 0 0 {name=l49 sig_type=std_logic lab=run_bias}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 760 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 990 0 0 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 760 0 0 {name=M28 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 990 0 0 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=4.68u pd=4.68u}
C {lab_pin.sym} 700 760 0 0 {name=l50 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 660 890 1 0 {name=l51 sig_type=std_logic lab=rail_in}
C {sg13g2_pr/cap_cmim.sym} 880 920 0 0 {name=C10 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 890 1 0 {name=l52 sig_type=std_logic lab=rail_delay}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 760 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 990 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1160 890 1 0 {name=l53 sig_type=std_logic lab=rail_c}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 760 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 990 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1380 890 1 0 {name=l54 sig_type=std_logic lab=rail_d}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 760 0 0 {name=M16 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.36u pd=5.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 990 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 890 0 1 {name=l55 sig_type=std_logic lab=rail_off}
C {lab_pin.sym} -1500 1260 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1500 1540 0 0 {name=l57 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -1300 1320 0 0 {name=C6 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1100 1320 0 0 {name=C11 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1200 1440 0 0 {name=R8 w=11.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1300 1380 0 0 {name=l58 sig_type=std_logic lab=bypass_1}
C {sg13g2_pr/cap_cmim.sym} -540 1320 0 0 {name=C7 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -340 1320 0 0 {name=C12 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -440 1440 0 0 {name=R9 w=11.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 1380 0 0 {name=l59 sig_type=std_logic lab=bypass_2}
C {sg13g2_pr/cap_cmim.sym} 220 1320 0 0 {name=C8 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 1320 0 0 {name=C13 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 1440 0 0 {name=R10 w=11.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1380 0 0 {name=l60 sig_type=std_logic lab=bypass_3}
C {sg13g2_pr/cap_cmim.sym} 980 1320 0 0 {name=C9 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1180 1320 0 0 {name=C14 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1080 1440 0 0 {name=R11 w=11.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1380 0 0 {name=l61 sig_type=std_logic lab=bypass_4}
