v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_output_stage.sch  Class-AB npn13G2 pair with hold clamps
==============================================================================} -40 -140 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p7 lab=drvp}
C {ipin.sym} -200 40 0 0 {name=p8 lab=drvn}
C {iopin.sym} -200 80 0 0 {name=p9 lab=colp}
C {iopin.sym} -200 120 0 0 {name=p10 lab=coln}
C {ipin.sym} -200 160 0 0 {name=p11 lab=vb_out}
C {ipin.sym} -200 200 0 0 {name=p12 lab=run_output}
C {iopin.sym} -200 240 0 0 {name=p13 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p14 lab=gnd}
T {Coupling} 0 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 30 0 0 {name=l16 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 100 90 0 0 {name=l17 sig_type=std_logic lab=base_p}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF: eight times
the base capacitance} 145 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 30 0 0 {name=l20 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 300 90 0 0 {name=l21 sig_type=std_logic lab=base_n}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {Base bias mirror} 600 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} 720 30 0 0 {name=l24 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 680 60 0 0 {name=l25 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 720 90 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 720 60 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 60 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=3}
T {Nx=3: the pair density,
16:3 sets about 2.3 mA a side} 745 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 30 0 0 {name=l30 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 900 90 0 0 {name=l31 sig_type=std_logic lab=mirror_b}
C {sg13g2_pr/rppd.sym} 900 60 0 0 {name=RR w=0.5e-6 l=7.06e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3.7 kohm, 16/3 of R1: its base-current
drop matches the pair, so the
quiescent tracks beta} 945 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 30 0 0 {name=l34 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1100 90 0 0 {name=l35 sig_type=std_logic lab=base_p}
C {sg13g2_pr/rppd.sym} 1100 60 0 0 {name=R1 w=1e-6 l=2.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {700 ohm: RF shunt at each base
against 20 mV of rectified
base-current drop} 1145 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 30 0 0 {name=l38 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1300 90 0 0 {name=l39 sig_type=std_logic lab=base_n}
C {sg13g2_pr/rppd.sym} 1300 60 0 0 {name=R2 w=1e-6 l=2.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 30 0 0 {name=l41 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1500 90 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1500 60 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF: common-mode
filter at the mirror} 1545 15 0 0 0.2 0.2 {}
T {Output pair, two Nx=8 a side} 0 200 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 290 0 0 {name=l46 sig_type=std_logic lab=colp}
C {lab_pin.sym} 80 320 0 0 {name=l47 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 120 350 0 0 {name=l48 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 320 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 320 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=8}
T {about 35 mA peak a side
at P1dB, 2.2 mA/Nx} 145 275 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 290 0 0 {name=l52 sig_type=std_logic lab=coln}
C {lab_pin.sym} 680 320 0 0 {name=l53 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 720 350 0 0 {name=l54 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 720 320 0 0 {name=l55 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 320 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 290 0 0 {name=l57 sig_type=std_logic lab=colp}
C {lab_pin.sym} 280 320 0 0 {name=l58 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 320 350 0 0 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 320 0 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 320 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 920 290 0 0 {name=l62 sig_type=std_logic lab=coln}
C {lab_pin.sym} 880 320 0 0 {name=l63 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 920 350 0 0 {name=l64 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 320 0 0 {name=l65 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 320 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=8}
T {Hold clamps} 0 460 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 610 0 0 {name=l68 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 80 580 0 0 {name=l69 sig_type=std_logic lab=run_output}
C {lab_pin.sym} 120 550 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 580 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 580 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
T {inverter on vdd, about
50 uA into the gate RC} 145 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 550 0 0 {name=l74 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 280 580 0 0 {name=l75 sig_type=std_logic lab=run_output}
C {lab_pin.sym} 320 610 0 0 {name=l76 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 580 0 0 {name=l77 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 580 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 550 0 0 {name=l79 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 500 610 0 0 {name=l80 sig_type=std_logic lab=hold}
C {sg13g2_pr/rppd.sym} 500 580 0 0 {name=R3 w=0.5e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {30 kohm with C3:
about 6 ns gate ramp} 545 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 550 0 0 {name=l83 sig_type=std_logic lab=hold}
C {lab_pin.sym} 700 610 0 0 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 700 580 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {96 fF} 745 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 550 0 0 {name=l87 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 880 580 0 0 {name=l88 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 610 0 0 {name=l89 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 580 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 580 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
T {W=10u: holds the base
under RF drive} 945 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 550 0 0 {name=l93 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 1080 580 0 0 {name=l94 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 610 0 0 {name=l95 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1120 580 0 0 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 580 0 0 {name=M2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
T {Wire loads} 0 720 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 790 0 0 {name=l99 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 100 850 0 0 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 100 820 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire drvp} 145 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 790 0 0 {name=l103 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 300 850 0 0 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 820 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire drvn} 345 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 790 0 0 {name=l107 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 500 850 0 0 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 500 820 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
T {wire base_p} 545 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 790 0 0 {name=l111 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 700 850 0 0 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 700 820 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
T {wire base_n} 745 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 790 0 0 {name=l115 sig_type=std_logic lab=colp}
C {lab_pin.sym} 900 850 0 0 {name=l116 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 820 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
T {wire colp} 945 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 790 0 0 {name=l119 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1100 850 0 0 {name=l120 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1100 820 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
T {wire coln} 1145 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 790 0 0 {name=l123 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1300 850 0 0 {name=l124 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1300 820 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
T {wire hold} 1345 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 790 0 0 {name=l127 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1500 850 0 0 {name=l128 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 820 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
T {wire vb_out} 1545 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 790 0 0 {name=l131 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 1700 850 0 0 {name=l132 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1700 820 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
T {wire mirror_b} 1745 775 0 0 0.2 0.2 {}
