v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_bias.sch  Follower-buffered npn13G2 mirror with switched rails
==============================================================================} -40 -140 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=run_bias}
C {opin.sym} -200 80 0 0 {name=p3 lab=vb_in}
C {opin.sym} -200 120 0 0 {name=p4 lab=vb_tail}
C {opin.sym} -200 160 0 0 {name=p5 lab=vb_out}
C {opin.sym} -200 200 0 0 {name=p6 lab=vdd_driver}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=gnd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=loop_a}
C {iopin.sym} -200 360 0 0 {name=p10 lab=loop_b}
T {Mirror and follower loop} 0 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 30 0 0 {name=l16 sig_type=std_logic lab=vdd_follower}
C {lab_pin.sym} 80 60 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 90 0 0 {name=l18 sig_type=std_logic lab=loop_a}
C {lab_pin.sym} 120 60 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: about 60 uA, collector
on the switched vdd_follower} 145 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 30 0 0 {name=l20 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 60 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 90 0 0 {name=l22 sig_type=std_logic lab=ref_c}
C {lab_pin.sym} 320 60 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=17u pd=11.4u}
T {W=20u: Vgs near 0.85 V at 100 uA,
keeps ref_c below 1.0 V} 345 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 30 0 0 {name=l24 sig_type=std_logic lab=ref_c}
C {lab_pin.sym} 480 60 0 0 {name=l25 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 520 90 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 60 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {Nx=1 at 100 uA:
the unit of vb_tail} 545 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 30 0 0 {name=l28 sig_type=std_logic lab=loop_b}
C {lab_pin.sym} 700 90 0 0 {name=l29 sig_type=std_logic lab=vb_tail}
C {sg13g2_pr/rppd.sym} 700 60 0 0 {name=R1 w=0.5e-6 l=1.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.6 kohm: vb_out 30 mV above
vb_tail for base drop} 745 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 30 0 0 {name=l30 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 900 90 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 900 60 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {20 kohm: 40 uA follower load} 945 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 270 0 0 {name=l32 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 330 0 0 {name=l33 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=C1 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
T {5.8 pF: dominant pole,
unity gain near 60 MHz} 145 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 0 {name=l34 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 300 330 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF with R1: rolls off
the driver common-mode path} 345 255 0 0 0.2 0.2 {}
T {Driver input common mode} 0 440 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 530 0 0 {name=l36 sig_type=std_logic lab=q3_c}
C {lab_pin.sym} 80 560 0 0 {name=l37 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 120 590 0 0 {name=l38 sig_type=std_logic lab=q3_e}
C {lab_pin.sym} 120 560 0 0 {name=l39 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 560 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {Nx=1, degenerated:
about 35 uA} 145 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 530 0 0 {name=l40 sig_type=std_logic lab=q3_e}
C {lab_pin.sym} 300 590 0 0 {name=l41 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 300 560 0 0 {name=R4 w=0.5e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1 kohm: cuts mirror
current to 35 uA} 345 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 530 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 560 0 0 {name=l43 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 520 590 0 0 {name=l44 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 520 560 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 560 0 0 {name=M2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.36p ps=9.36u pd=4.68u}
T {mirror input} 545 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 530 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 560 0 0 {name=l47 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 720 590 0 0 {name=l48 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 720 560 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 560 0 0 {name=M3 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=14u pd=9.36u}
T {twice M2: 70 uA,
low Vsd at -40 C} 745 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 530 0 0 {name=l50 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 880 560 0 0 {name=l51 sig_type=std_logic lab=vs_b}
C {lab_pin.sym} 920 590 0 0 {name=l52 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 560 0 0 {name=l53 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 560 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {Nx=1: Vbe multiplier,
20 uA load margin} 945 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 530 0 0 {name=l54 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 1100 590 0 0 {name=l55 sig_type=std_logic lab=vs_b}
C {sg13g2_pr/rppd.sym} 1100 560 0 0 {name=R5 w=0.5e-6 l=54e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {28 kohm: ratio 1.53} 1145 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 530 0 0 {name=l56 sig_type=std_logic lab=vs_b}
C {lab_pin.sym} 1300 590 0 0 {name=l57 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1300 560 0 0 {name=R6 w=0.5e-6 l=102e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {53 kohm: 15 uA divider} 1345 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 530 0 0 {name=l58 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 1500 590 0 0 {name=l59 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1500 560 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF: vb_in bypass} 1545 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 530 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 560 0 0 {name=l61 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 1720 590 0 0 {name=l62 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1720 560 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 560 0 0 {name=M9 l=0.45u w=112u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.4p ad=19p ps=70.2u pd=65.5u}
T {14 x M2: 0.49 mA into the output
stage mirror, the most the hold
clamps can draw} 1745 515 0 0 0.2 0.2 {}
T {Power-down switches} 0 740 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 830 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 860 0 0 {name=l65 sig_type=std_logic lab=run_bias}
C {lab_pin.sym} 120 890 0 0 {name=l66 sig_type=std_logic lab=pd_charge}
C {lab_pin.sym} 120 860 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 860 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
T {weak inverter on vdd,
L=1u for low leakage} 145 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 830 0 0 {name=l68 sig_type=std_logic lab=pd_charge}
C {lab_pin.sym} 300 890 0 0 {name=l69 sig_type=std_logic lab=pd}
C {sg13g2_pr/rppd.sym} 300 860 0 0 {name=R7 w=0.5e-6 l=50e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {26 kohm on the rising side only} 345 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 830 0 0 {name=l70 sig_type=std_logic lab=pd}
C {lab_pin.sym} 480 860 0 0 {name=l71 sig_type=std_logic lab=run_bias}
C {lab_pin.sym} 520 890 0 0 {name=l72 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 860 0 0 {name=l73 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 860 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
T {W=2u: releases the bias
within 25 ns of run_bias} 545 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 830 0 0 {name=l74 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 890 0 0 {name=l75 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 700 860 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF: switches close
after M18 opens} 745 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 830 0 0 {name=l76 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 860 0 0 {name=l77 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 890 0 0 {name=l78 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 860 0 0 {name=l79 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 860 0 0 {name=M6 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
T {W=10u: sinks iref
at under 50 mV} 945 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 830 0 0 {name=l80 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 1080 860 0 0 {name=l81 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 890 0 0 {name=l82 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1120 860 0 0 {name=l83 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 860 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
T {L=4u: holds vb_tail once M6
has turned the follower off} 1145 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 830 0 0 {name=l84 sig_type=std_logic lab=vs_b}
C {lab_pin.sym} 1280 860 0 0 {name=l85 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1320 890 0 0 {name=l86 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 860 0 0 {name=l87 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 860 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1920 830 0 0 {name=l88 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 1880 860 0 0 {name=l89 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1920 890 0 0 {name=l90 sig_type=std_logic lab=q3_c}
C {lab_pin.sym} 1920 860 0 0 {name=l91 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 860 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
T {parts Q3 from the floating
mirror gate in power-down} 1945 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 830 0 0 {name=l92 sig_type=std_logic lab=q3_c}
C {lab_pin.sym} 2080 860 0 0 {name=l93 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 890 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 860 0 0 {name=l95 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 860 0 0 {name=M30 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
T {keeper} 2145 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 830 0 0 {name=l96 sig_type=std_logic lab=vdd_driver}
C {lab_pin.sym} 1480 860 0 0 {name=l97 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 890 0 0 {name=l98 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 860 0 0 {name=l99 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 860 0 0 {name=M19 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
T {L=4u: a keeper that holds the
driver collectors at ground
against the header's leakage} 1545 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 830 0 0 {name=l100 sig_type=std_logic lab=vdd_follower}
C {lab_pin.sym} 1680 860 0 0 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1720 890 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1720 860 0 0 {name=l103 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 860 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
T {the same for the follower, weak,
so the follower never saturates
hard into it} 1745 815 0 0 0.2 0.2 {}
T {Rail delay} 0 1000 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 1090 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1120 0 0 {name=l105 sig_type=std_logic lab=run_bias}
C {lab_pin.sym} 120 1150 0 0 {name=l106 sig_type=std_logic lab=rail_in}
C {lab_pin.sym} 120 1120 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1120 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
T {inverter as M4} 145 1075 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1090 0 0 {name=l108 sig_type=std_logic lab=rail_in}
C {lab_pin.sym} 280 1120 0 0 {name=l109 sig_type=std_logic lab=run_bias}
C {lab_pin.sym} 320 1150 0 0 {name=l110 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 1120 0 0 {name=l111 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1120 0 0 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 520 1090 0 0 {name=l112 sig_type=std_logic lab=rail_delay}
C {lab_pin.sym} 480 1120 0 0 {name=l113 sig_type=std_logic lab=rail_in}
C {lab_pin.sym} 520 1150 0 0 {name=l114 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 1120 0 0 {name=l115 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1120 0 0 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=4.68u pd=4.68u}
T {W=4u: clears C10 within
3 ns at power-down} 545 1075 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1090 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1120 0 0 {name=l117 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 720 1150 0 0 {name=l118 sig_type=std_logic lab=rail_delay}
C {lab_pin.sym} 720 1120 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1120 0 0 {name=M28 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=4.68u pd=4.68u}
T {half of M2: charges C10 only
while the mirror runs, so the
delay starts when the bias is up} 745 1075 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1090 0 0 {name=l120 sig_type=std_logic lab=rail_delay}
C {lab_pin.sym} 900 1150 0 0 {name=l121 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 900 1120 0 0 {name=C10 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF: the driver rail closes
about 0.1 us after the mirror starts} 945 1075 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 1090 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1120 0 0 {name=l123 sig_type=std_logic lab=rail_delay}
C {lab_pin.sym} 1120 1150 0 0 {name=l124 sig_type=std_logic lab=rail_c}
C {lab_pin.sym} 1120 1120 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1120 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
T {squares the ramp} 1145 1075 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1090 0 0 {name=l126 sig_type=std_logic lab=rail_c}
C {lab_pin.sym} 1280 1120 0 0 {name=l127 sig_type=std_logic lab=rail_delay}
C {lab_pin.sym} 1320 1150 0 0 {name=l128 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 1120 0 0 {name=l129 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1120 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 1090 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1120 0 0 {name=l131 sig_type=std_logic lab=rail_c}
C {lab_pin.sym} 1520 1150 0 0 {name=l132 sig_type=std_logic lab=rail_d}
C {lab_pin.sym} 1520 1120 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1120 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 1090 0 0 {name=l134 sig_type=std_logic lab=rail_d}
C {lab_pin.sym} 1680 1120 0 0 {name=l135 sig_type=std_logic lab=rail_c}
C {lab_pin.sym} 1720 1150 0 0 {name=l136 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1720 1120 0 0 {name=l137 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1120 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1920 1090 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1120 0 0 {name=l139 sig_type=std_logic lab=rail_d}
C {lab_pin.sym} 1920 1150 0 0 {name=l140 sig_type=std_logic lab=rail_off}
C {lab_pin.sym} 1920 1120 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1120 0 0 {name=M16 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.36u pd=5.68u}
T {W=10u: M18 opens
over about 15 ns} 1945 1075 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1090 0 0 {name=l142 sig_type=std_logic lab=rail_off}
C {lab_pin.sym} 2080 1120 0 0 {name=l143 sig_type=std_logic lab=rail_d}
C {lab_pin.sym} 2120 1150 0 0 {name=l144 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 1120 0 0 {name=l145 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1120 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
T {W=2u: M18 closes
over about 20 ns} 2145 1075 0 0 0.2 0.2 {}
T {Rail headers} 0 1260 0 0 0.3 0.3 {}
T {M18 closes only once the mirror runs and opens before pd closes the switches. M20 closes
while iref charges and opens with the switches. No collector stands at vdd with its emitter at ground.} 0 1285 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1350 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1380 0 0 {name=l147 sig_type=std_logic lab=rail_off}
C {lab_pin.sym} 120 1410 0 0 {name=l148 sig_type=std_logic lab=vdd_driver}
C {lab_pin.sym} 120 1380 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1380 0 0 {name=M18 l=0.4u w=2400u ng=240 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=411.4p ad=408p ps=1292.28u pd=1281.6u}
T {W=2400u: under 40 mV at 6 mA,
ss, 1.4 V, 85 C} 145 1335 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1350 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1380 0 0 {name=l151 sig_type=std_logic lab=follower_off}
C {lab_pin.sym} 320 1410 0 0 {name=l152 sig_type=std_logic lab=vdd_follower}
C {lab_pin.sym} 320 1380 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1380 0 0 {name=M20 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=17.04u pd=11.36u}
T {W=20u: 70 mV at 100 uA,
ss, 85 C} 345 1335 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1350 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1380 0 0 {name=l155 sig_type=std_logic lab=pd}
C {lab_pin.sym} 520 1410 0 0 {name=l156 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 520 1380 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1380 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
T {pd_b for M29} 545 1335 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1350 0 0 {name=l158 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 680 1380 0 0 {name=l159 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 1410 0 0 {name=l160 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 720 1380 0 0 {name=l161 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1380 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 1350 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1380 0 0 {name=l163 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 1410 0 0 {name=l164 sig_type=std_logic lab=follower_charge}
C {lab_pin.sym} 920 1380 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1380 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
T {slow side} 945 1335 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1350 0 0 {name=l166 sig_type=std_logic lab=follower_charge}
C {lab_pin.sym} 1100 1410 0 0 {name=l167 sig_type=std_logic lab=follower_delay}
C {sg13g2_pr/rppd.sym} 1100 1380 0 0 {name=R13 w=0.5e-6 l=307e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {160 kohm with C15: M20 closes
about 0.1 us after pd falls,
while iref is charging} 1145 1335 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1350 0 0 {name=l168 sig_type=std_logic lab=follower_delay}
C {lab_pin.sym} 1280 1380 0 0 {name=l169 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1320 1410 0 0 {name=l170 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 1380 0 0 {name=l171 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1380 0 0 {name=M25 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=4.68u pd=4.68u}
T {W=4u: resets with the
bias switches} 1345 1335 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1350 0 0 {name=l172 sig_type=std_logic lab=follower_delay}
C {lab_pin.sym} 1500 1410 0 0 {name=l173 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1500 1380 0 0 {name=C15 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF} 1545 1335 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 1350 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1380 0 0 {name=l175 sig_type=std_logic lab=follower_delay}
C {lab_pin.sym} 1720 1410 0 0 {name=l176 sig_type=std_logic lab=follower_off}
C {lab_pin.sym} 1720 1380 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1380 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
T {squares the ramp} 1745 1335 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1350 0 0 {name=l178 sig_type=std_logic lab=follower_off}
C {lab_pin.sym} 1880 1380 0 0 {name=l179 sig_type=std_logic lab=follower_delay}
C {lab_pin.sym} 1920 1410 0 0 {name=l180 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1920 1380 0 0 {name=l181 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1380 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
T {Supply bypass} 0 1520 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 1610 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1670 0 0 {name=l183 sig_type=std_logic lab=bypass_1}
C {sg13g2_pr/cap_cmim.sym} 100 1640 0 0 {name=C6 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {10 pF and 17 ohm a branch: 40 pF
with 4.3 ohm damps the 1 nH
package feed near 0.8 GHz} 145 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1610 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1670 0 0 {name=l185 sig_type=std_logic lab=bypass_1}
C {sg13g2_pr/cap_cmim.sym} 300 1640 0 0 {name=C11 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1610 0 0 {name=l186 sig_type=std_logic lab=bypass_1}
C {lab_pin.sym} 500 1670 0 0 {name=l187 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 500 1640 0 0 {name=R8 w=11.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {17 ohm at the kit's
0.5 um minimum length} 545 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1610 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1670 0 0 {name=l189 sig_type=std_logic lab=bypass_2}
C {sg13g2_pr/cap_cmim.sym} 700 1640 0 0 {name=C7 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {two 58 um halves: 10 pF} 745 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1610 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1670 0 0 {name=l191 sig_type=std_logic lab=bypass_2}
C {sg13g2_pr/cap_cmim.sym} 900 1640 0 0 {name=C12 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1610 0 0 {name=l192 sig_type=std_logic lab=bypass_2}
C {lab_pin.sym} 1100 1670 0 0 {name=l193 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1100 1640 0 0 {name=R9 w=11.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1610 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1670 0 0 {name=l195 sig_type=std_logic lab=bypass_3}
C {sg13g2_pr/cap_cmim.sym} 1300 1640 0 0 {name=C8 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {two 58 um halves: 10 pF} 1345 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1610 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1670 0 0 {name=l197 sig_type=std_logic lab=bypass_3}
C {sg13g2_pr/cap_cmim.sym} 1500 1640 0 0 {name=C13 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1610 0 0 {name=l198 sig_type=std_logic lab=bypass_3}
C {lab_pin.sym} 1700 1670 0 0 {name=l199 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1700 1640 0 0 {name=R10 w=11.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1610 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1670 0 0 {name=l201 sig_type=std_logic lab=bypass_4}
C {sg13g2_pr/cap_cmim.sym} 1900 1640 0 0 {name=C9 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {two 58 um halves: 10 pF} 1945 1595 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1610 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1670 0 0 {name=l203 sig_type=std_logic lab=bypass_4}
C {sg13g2_pr/cap_cmim.sym} 2100 1640 0 0 {name=C14 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1610 0 0 {name=l204 sig_type=std_logic lab=bypass_4}
C {lab_pin.sym} 2300 1670 0 0 {name=l205 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2300 1640 0 0 {name=R11 w=11.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Wire loads} 0 1780 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 1870 0 0 {name=l206 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 1930 0 0 {name=l207 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 100 1900 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
T {wire iref} 145 1855 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1870 0 0 {name=l208 sig_type=std_logic lab=loop_a}
C {lab_pin.sym} 300 1930 0 0 {name=l209 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 1900 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire loop_a} 345 1855 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1870 0 0 {name=l210 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 500 1930 0 0 {name=l211 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 500 1900 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
T {wire vb_out} 545 1855 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1870 0 0 {name=l212 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 700 1930 0 0 {name=l213 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 700 1900 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
T {wire vb_tail} 745 1855 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1870 0 0 {name=l214 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 900 1930 0 0 {name=l215 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 1900 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
T {wire vb_in} 945 1855 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1870 0 0 {name=l216 sig_type=std_logic lab=ref_c}
C {lab_pin.sym} 1100 1930 0 0 {name=l217 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1100 1900 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
T {wire ref_c} 1145 1855 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1870 0 0 {name=l218 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 1300 1930 0 0 {name=l219 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1300 1900 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
T {wire p_gate} 1345 1855 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1870 0 0 {name=l220 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1500 1930 0 0 {name=l221 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 1900 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
T {wire pd} 1545 1855 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1870 0 0 {name=l222 sig_type=std_logic lab=rail_off}
C {lab_pin.sym} 1700 1930 0 0 {name=l223 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1700 1900 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
T {wire rail_off} 1745 1855 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 1870 0 0 {name=l224 sig_type=std_logic lab=vdd_follower}
C {lab_pin.sym} 1900 1930 0 0 {name=l225 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1900 1900 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
T {wire vdd_follower} 1945 1855 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1870 0 0 {name=l226 sig_type=std_logic lab=follower_off}
C {lab_pin.sym} 2100 1930 0 0 {name=l227 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2100 1900 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
T {wire follower_off} 2145 1855 0 0 0.2 0.2 {}
