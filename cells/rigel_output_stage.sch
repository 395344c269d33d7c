v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_output_stage.sch  Class-AB npn13G2 pair with a bounded tail current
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
C {lab_pin.sym} 100 30 0 0 {name=l1 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 100 90 0 0 {name=l2 sig_type=std_logic lab=base_p}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF: about six times
the base capacitance} 145 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 30 0 0 {name=l3 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 300 90 0 0 {name=l4 sig_type=std_logic lab=base_n}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {Base bias, referred to the tail} 600 -60 0 0 0.3 0.3 {}
C {lab_pin.sym} 720 30 0 0 {name=l5 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 680 60 0 0 {name=l6 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 720 90 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 60 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 60 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=3}
T {Nx=3, emitter on the tail: the
pair keeps its bias while the
tail rises, 30:3 sets 4 mA a side} 745 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 30 0 0 {name=l9 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 900 90 0 0 {name=l10 sig_type=std_logic lab=mirror_b}
C {sg13g2_pr/rppd.sym} 900 60 0 0 {name=RR w=0.5e-6 l=7.51e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {4 kohm, 10 x R1: its base-current
drop matches the pair, so the
quiescent tracks beta} 945 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 30 0 0 {name=l11 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1100 90 0 0 {name=l12 sig_type=std_logic lab=base_p}
C {sg13g2_pr/rppd.sym} 1100 60 0 0 {name=R1 w=1e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {400 ohm: base feed, about 15 mV
of rectified base-current drop
at slow_hot, 2.5 mS on the driver} 1145 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 30 0 0 {name=l13 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1300 90 0 0 {name=l14 sig_type=std_logic lab=base_n}
C {sg13g2_pr/rppd.sym} 1300 60 0 0 {name=R2 w=1e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 30 0 0 {name=l15 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1500 90 0 0 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/cap_cmim.sym} 1500 60 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF: filter, referred
to the tail} 1545 15 0 0 0.2 0.2 {}
T {Output pair, three Nx=10 a side} 0 200 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 290 0 0 {name=l17 sig_type=std_logic lab=colp}
C {lab_pin.sym} 80 320 0 0 {name=l18 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 120 350 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 320 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 320 0 0 {name=QP[2:0] model=npn13G2 spiceprefix=X Nx=10}
T {30 Nx a side: about 1.5 mA/Nx at
the 45 mA peak, collector resistance
near 1.7 ohm for the knee} 145 275 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 290 0 0 {name=l21 sig_type=std_logic lab=coln}
C {lab_pin.sym} 680 320 0 0 {name=l22 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 720 350 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 320 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 320 0 0 {name=QN[2:0] model=npn13G2 spiceprefix=X Nx=10}
T {Tail current limit} 1200 200 0 0 0.3 0.3 {}
C {lab_pin.sym} 1300 290 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 350 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1300 320 0 0 {name=RS[1:0] w=36e-6 l=1.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2 x 9.2 ohm: 24 to 29 mA at P1dB holds
the tail near 0.13 V, 0.4 mA/um of width} 1345 275 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 290 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1500 350 0 0 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1500 320 0 0 {name=CT[2:0] model=cap_cmim w=66.5e-6 l=66.5e-6 m=1 spiceprefix=X}
T {3 x 6.7 pF: tail short
at 2f0, -j1.6 ohm} 1545 275 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 290 0 0 {name=l29 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1700 350 0 0 {name=l30 sig_type=std_logic lab=limit_b}
C {sg13g2_pr/rppd.sym} 1700 320 0 0 {name=RX w=0.5e-6 l=48.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {25 kohm: a few uA into QX,
so QL wakes near 0.1 V of tail} 1745 275 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 290 0 0 {name=l31 sig_type=std_logic lab=limit_b}
C {lab_pin.sym} 1880 320 0 0 {name=l32 sig_type=std_logic lab=limit_b}
C {lab_pin.sym} 1920 350 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1920 320 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 320 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=1}
T {Nx=1: level shift, the
tail voltage onto QL} 1945 275 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 290 0 0 {name=l35 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 2080 320 0 0 {name=l36 sig_type=std_logic lab=limit_b}
C {lab_pin.sym} 2120 350 0 0 {name=l37 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 320 0 0 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 320 0 0 {name=QL model=npn13G2 spiceprefix=X Nx=1}
T {Nx=1: takes vb_out from QD
once the tail passes 0.1 V} 2145 275 0 0 0.2 0.2 {}
T {Hold clamps} 0 460 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 610 0 0 {name=l200 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 80 580 0 0 {name=l201 sig_type=std_logic lab=run_output}
C {lab_pin.sym} 120 550 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 580 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 580 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
T {inverter on vdd, about
50 uA into the gate RC} 145 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 550 0 0 {name=l204 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 280 580 0 0 {name=l205 sig_type=std_logic lab=run_output}
C {lab_pin.sym} 320 610 0 0 {name=l206 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 580 0 0 {name=l207 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 580 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 550 0 0 {name=l208 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 500 610 0 0 {name=l209 sig_type=std_logic lab=hold}
C {sg13g2_pr/rppd.sym} 500 580 0 0 {name=R3 w=0.5e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {30 kohm with C3:
about 6 ns gate ramp} 545 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 550 0 0 {name=l210 sig_type=std_logic lab=hold}
C {lab_pin.sym} 700 610 0 0 {name=l211 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 700 580 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {96 fF} 745 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 550 0 0 {name=l212 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 880 580 0 0 {name=l213 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 610 0 0 {name=l214 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 580 0 0 {name=l215 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 580 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
T {W=10u: holds the base
under RF drive} 945 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 550 0 0 {name=l216 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 1080 580 0 0 {name=l217 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 610 0 0 {name=l218 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1120 580 0 0 {name=l219 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 580 0 0 {name=M2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
T {Wire loads} 0 720 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 790 0 0 {name=l301 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 100 850 0 0 {name=l302 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 100 820 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire drvp} 145 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 790 0 0 {name=l303 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 300 850 0 0 {name=l304 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 820 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire drvn} 345 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 790 0 0 {name=l305 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 500 850 0 0 {name=l306 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 500 820 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
T {wire base_p} 545 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 790 0 0 {name=l307 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 700 850 0 0 {name=l308 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 700 820 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
T {wire base_n} 745 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 790 0 0 {name=l309 sig_type=std_logic lab=colp}
C {lab_pin.sym} 900 850 0 0 {name=l310 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 820 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
T {wire colp} 945 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 790 0 0 {name=l311 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1100 850 0 0 {name=l312 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1100 820 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
T {wire coln} 1145 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 790 0 0 {name=l313 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1300 850 0 0 {name=l314 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1300 820 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
T {wire hold} 1345 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 790 0 0 {name=l315 sig_type=std_logic lab=vb_out}
C {lab_pin.sym} 1500 850 0 0 {name=l316 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 820 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
T {wire vb_out} 1545 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 790 0 0 {name=l317 sig_type=std_logic lab=mirror_b}
C {lab_pin.sym} 1700 850 0 0 {name=l318 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1700 820 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
T {wire mirror_b} 1745 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 790 0 0 {name=l319 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1900 850 0 0 {name=l320 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1900 820 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
T {wire tail} 1945 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 790 0 0 {name=l321 sig_type=std_logic lab=limit_b}
C {lab_pin.sym} 2100 850 0 0 {name=l322 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2100 820 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
T {wire limit_b} 2145 775 0 0 0.2 0.2 {}
