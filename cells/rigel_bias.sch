v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_bias.sch  Follower-buffered npn13G2 mirror with power-down
==============================================================================} -40 -140 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p7 lab=iref}
C {ipin.sym} -200 40 0 0 {name=p8 lab=run_bias}
C {opin.sym} -200 80 0 0 {name=p9 lab=vb_in}
C {opin.sym} -200 120 0 0 {name=p10 lab=vb_tail}
C {opin.sym} -200 160 0 0 {name=p11 lab=vb_out}
C {iopin.sym} -200 200 0 0 {name=p12 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p13 lab=gnd}
C {iopin.sym} -200 280 0 0 {name=p14 lab=loop_a}
C {iopin.sym} -200 320 0 0 {name=p15 lab=loop_b}
T {Mirror and follower loop} 0 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 60 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 90 0 0 {name=l19 sig_type=std_logic lab=loop_a}
C {lab_pin.sym} 120 60 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: 0.5 mA in hold,
0.25 mA/Nx} 145 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 30 0 0 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 60 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 90 0 0 {name=l25 sig_type=std_logic lab=ref_c}
C {lab_pin.sym} 320 60 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=17u pd=11.4u}
T {W=20u: Vgs near 0.85 V at 100 uA,
keeps ref_c below 1.0 V} 345 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 30 0 0 {name=l29 sig_type=std_logic lab=ref_c}
C {lab_pin.sym} 480 60 0 0 {name=l30 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 520 90 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 60 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {Nx=1 at 100 uA:
the unit of vb_tail} 545 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 30 0 0 {name=l35 sig_type=std_logic lab=loop_b}
C {lab_pin.sym} 700 90 0 0 {name=l36 sig_type=std_logic lab=vb_tail}
C {sg13g2_pr/rppd.sym} 700 60 0 0 {name=R1 w=0.5e-6 l=1.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.6 kohm: vb_out 30 mV above
vb_tail for base drop} 745 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 30 0 0 {name=l39 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 900 90 0 0 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 900 60 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {20 kohm: 40 uA follower load} 945 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 270 0 0 {name=l43 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 330 0 0 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=C1 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
T {5.8 pF: dominant pole,
unity gain near 60 MHz} 145 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 0 {name=l47 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 300 330 0 0 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF with R1: rolls off
the driver common-mode path} 345 255 0 0 0.2 0.2 {}
T {Driver input common mode} 0 440 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 530 0 0 {name=l52 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 80 560 0 0 {name=l53 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 120 590 0 0 {name=l54 sig_type=std_logic lab=q3_e}
C {lab_pin.sym} 120 560 0 0 {name=l55 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 560 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {Nx=1, degenerated:
about 35 uA} 145 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 530 0 0 {name=l58 sig_type=std_logic lab=q3_e}
C {lab_pin.sym} 300 590 0 0 {name=l59 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 300 560 0 0 {name=R4 w=0.5e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1 kohm: cuts mirror
current to 35 uA} 345 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 590 0 0 {name=l62 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 480 560 0 0 {name=l63 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 520 530 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 560 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 560 0 0 {name=M2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.36p ps=9.36u pd=4.68u}
T {mirror input} 545 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 590 0 0 {name=l68 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 680 560 0 0 {name=l69 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 720 530 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 560 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 560 0 0 {name=M3 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=14u pd=9.36u}
T {twice M2: 70 uA,
low Vsd at -40 C} 745 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 590 0 0 {name=l74 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1680 560 0 0 {name=l75 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 1720 530 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 560 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 560 0 0 {name=M9 l=0.45u w=112u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.4p ad=19p ps=70.2u pd=65.5u}
T {14 x M2: 0.49 mA into the output
stage mirror, the most the hold
clamps can draw} 1745 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 530 0 0 {name=l80 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 880 560 0 0 {name=l81 sig_type=std_logic lab=vs_b}
C {lab_pin.sym} 920 590 0 0 {name=l82 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 560 0 0 {name=l83 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 560 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {Nx=1: Vbe multiplier,
20 uA load margin} 945 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 530 0 0 {name=l86 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 1100 590 0 0 {name=l87 sig_type=std_logic lab=vs_b}
C {sg13g2_pr/rppd.sym} 1100 560 0 0 {name=R5 w=0.5e-6 l=41.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {21 kohm: ratio 1.40, the driver
emitters near 0.2 V for collector room} 1145 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 530 0 0 {name=l90 sig_type=std_logic lab=vs_b}
C {lab_pin.sym} 1300 590 0 0 {name=l91 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1300 560 0 0 {name=R6 w=0.5e-6 l=102e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {53 kohm: 15 uA divider} 1345 515 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 530 0 0 {name=l94 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 1500 590 0 0 {name=l95 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1500 560 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF: vb_in bypass} 1545 515 0 0 0.2 0.2 {}
T {Power-down switches} 0 740 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 890 0 0 {name=l99 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 80 860 0 0 {name=l100 sig_type=std_logic lab=run_bias}
C {lab_pin.sym} 120 830 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 860 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 860 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
T {weak inverter on vdd,
L=1u for low leakage} 145 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 830 0 0 {name=l105 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 280 860 0 0 {name=l106 sig_type=std_logic lab=run_bias}
C {lab_pin.sym} 320 890 0 0 {name=l107 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 860 0 0 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 860 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 830 0 0 {name=l110 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 500 890 0 0 {name=l111 sig_type=std_logic lab=pd}
C {sg13g2_pr/rppd.sym} 500 860 0 0 {name=R7 w=0.5e-6 l=50e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {26 kohm} 545 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 830 0 0 {name=l114 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 890 0 0 {name=l115 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 700 860 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF: 35 ns, slower
than the hold clamps} 745 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 830 0 0 {name=l118 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 860 0 0 {name=l119 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 890 0 0 {name=l120 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 860 0 0 {name=l121 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 860 0 0 {name=M6 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
T {W=10u: sinks iref
at under 50 mV} 945 815 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 830 0 0 {name=l124 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 1080 860 0 0 {name=l125 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 890 0 0 {name=l126 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1120 860 0 0 {name=l127 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 860 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 830 0 0 {name=l129 sig_type=std_logic lab=vs_b}
C {lab_pin.sym} 1280 860 0 0 {name=l130 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1320 890 0 0 {name=l131 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 860 0 0 {name=l132 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 860 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
T {Supply bypass} 0 1000 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 1090 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1150 0 0 {name=l136 sig_type=std_logic lab=bypass_1}
C {sg13g2_pr/cap_cmim.sym} 100 1120 0 0 {name=C6 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
T {10 pF and 17 ohm a branch: 40 pF
with 4.3 ohm damps the 1 nH
package feed near 0.8 GHz} 145 1075 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1090 0 0 {name=l139 sig_type=std_logic lab=bypass_1}
C {lab_pin.sym} 300 1150 0 0 {name=l140 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 300 1120 0 0 {name=R8 w=10e-6 l=0.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1090 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1150 0 0 {name=l143 sig_type=std_logic lab=bypass_2}
C {sg13g2_pr/cap_cmim.sym} 500 1120 0 0 {name=C7 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
T {10 pF} 545 1075 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1090 0 0 {name=l146 sig_type=std_logic lab=bypass_2}
C {lab_pin.sym} 700 1150 0 0 {name=l147 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 700 1120 0 0 {name=R9 w=10e-6 l=0.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1090 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1150 0 0 {name=l150 sig_type=std_logic lab=bypass_3}
C {sg13g2_pr/cap_cmim.sym} 900 1120 0 0 {name=C8 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
T {10 pF} 945 1075 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1090 0 0 {name=l153 sig_type=std_logic lab=bypass_3}
C {lab_pin.sym} 1100 1150 0 0 {name=l154 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1100 1120 0 0 {name=R10 w=10e-6 l=0.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1090 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1150 0 0 {name=l157 sig_type=std_logic lab=bypass_4}
C {sg13g2_pr/cap_cmim.sym} 1300 1120 0 0 {name=C9 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
T {10 pF} 1345 1075 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1090 0 0 {name=l160 sig_type=std_logic lab=bypass_4}
C {lab_pin.sym} 1500 1150 0 0 {name=l161 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1500 1120 0 0 {name=R11 w=10e-6 l=0.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Wire loads} 0 1300 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 1370 0 0 {name=l164 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 1430 0 0 {name=l165 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 100 1400 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
T {wire iref} 145 1355 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1370 0 0 {name=l168 sig_type=std_logic lab=loop_a}
C {lab_pin.sym} 300 1430 0 0 {name=l169 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire loop_a} 345 1355 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1370 0 0 {name=l172 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 500 1430 0 0 {name=l173 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 500 1400 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
T {wire vb_out} 545 1355 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1370 0 0 {name=l176 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 700 1430 0 0 {name=l177 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 700 1400 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
T {wire vb_tail} 745 1355 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1370 0 0 {name=l180 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 900 1430 0 0 {name=l181 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
T {wire vb_in} 945 1355 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1370 0 0 {name=l184 sig_type=std_logic lab=ref_c}
C {lab_pin.sym} 1100 1430 0 0 {name=l185 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1100 1400 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
T {wire ref_c} 1145 1355 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1370 0 0 {name=l188 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 1300 1430 0 0 {name=l189 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1300 1400 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
T {wire p_gate} 1345 1355 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1370 0 0 {name=l192 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1500 1430 0 0 {name=l193 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
T {wire pd} 1545 1355 0 0 0.2 0.2 {}
