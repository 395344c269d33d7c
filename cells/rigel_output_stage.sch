v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 rigel_output_stage.sch  Class-AB npn13G2 pair with a bounded tail current
==============================================================================} -1100 -1000 0 0 0.3 0.3 {}
T {Hold control} -1060 -900 0 0 0.3 0.3 {}
T {inverter on vdd
about 50 uA into
the gate RC} -980 -770 0 1 0.2 0.2 {}
T {30 kohm with the 96 fF of
C3, about 6 ns gate ramp} -690 -740 0 0 0.2 0.2 {}
T {1.35 pF, about six times
the base capacitance} -960 -410 0 0 0.2 0.2 {}
T {400 ohm each, base feed with
about 15 mV of rectified base-
current drop at slow_hot,
2.5 mS on the driver} -780 -200 0 0 0.2 0.2 {}
T {W = 10u holds the base
under RF drive} -340 -190 0 0 0.2 0.2 {}
T {Base bias, referred to the tail} -790 -100 0 0 0.3 0.3 {}
T {4 kohm, 10 x R1, so its
base-current drop matches
the pair and the quiescent
tracks beta} -790 -50 0 0 0.2 0.2 {}
T {Nx = 3 on the tail, so
the pair keeps its bias
as the tail rises. 30:3
sets 4 mA a side} -620 -50 0 0 0.2 0.2 {}
T {0.6 pF filter,
referred to the tail} -460 -50 0 0 0.2 0.2 {}
T {Tail current limit} -300 -100 0 0 0.3 0.3 {}
T {25 kohm, a few uA into
QX, so QL wakes near
0.1 V of tail} -300 -50 0 0 0.2 0.2 {}
T {Nx = 1, shifts the tail
voltage onto QL} -180 255 0 0 0.2 0.2 {}
T {Nx = 1, takes vb_out
from QD once the tail
passes 0.1 V} 60 -50 0 0 0.2 0.2 {}
T {Output pair, six Nx = 5 a side} 400 -580 0 0 0.3 0.3 {}
T {30 Nx a side in six units for the
common-centroid row, 1.5 mA/Nx
at the 45 mA peak. Collector
resistance near 1.7 ohm
for the knee} 420 -230 0 0 0.2 0.2 {}
T {3 x 6.7 pF, a tail
short at 2f0, -j1.6 ohm} 475 360 0 0 0.2 0.2 {}
T {2 x 9.2 ohm, 24 to 29 mA
at P1dB holds the tail
near 0.13 V, 0.4 mA/um
of width} 735 360 0 0 0.2 0.2 {}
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
N -1100 -300 -930 -300 {}
N -870 -300 -800 -300 {}
N -800 -300 -580 -300 {}
N -580 -300 -380 -300 {}
N -380 -300 340 -300 {}
N -800 -300 -800 -250 {}
N -800 -190 -800 40 {}
N -380 -300 -380 -260 {}
N -380 -230 -380 -160 {}
N -580 -160 -380 -160 {}
N -1100 460 -930 460 {}
N -870 460 -800 460 {}
N -800 460 -580 460 {}
N -580 460 -380 460 {}
N -800 40 -800 210 {}
N -800 270 -800 460 {}
N -380 460 -380 500 {}
N -380 530 -380 620 {}
N -1100 40 -800 40 {}
N -800 40 -660 40 {}
N -660 40 -500 40 {}
N -500 40 -400 40 {}
N -400 40 -240 40 {}
N -240 40 160 40 {}
N -660 40 -660 60 {}
N -660 120 -600 120 {}
N -600 120 -540 120 {}
N -500 40 -500 90 {}
N -500 150 -500 340 {}
N -500 120 -470 120 {}
N -400 40 -400 110 {}
N -400 170 -400 340 {}
N -240 40 -240 60 {}
N -240 120 -240 160 {}
N -240 160 -240 210 {}
N -240 160 -200 160 {}
N -200 160 -200 180 {}
N -200 240 -200 340 {}
N -200 210 -170 210 {}
N -200 160 -60 160 {}
N -60 160 120 160 {}
N 160 40 160 130 {}
N 160 160 160 190 {}
N 380 -300 410 -300 {}
N 840 -300 810 -300 {}
N 880 -300 920 -300 {}
N 380 -330 380 -460 {}
N 380 -460 1200 -460 {}
N 840 -330 840 -400 {}
N 840 -400 1200 -400 {}
N 380 -270 380 340 {}
N 840 -270 840 340 {}
N -500 340 -400 340 {}
N -400 340 -200 340 {}
N -200 340 380 340 {}
N 380 340 420 340 {}
N 420 340 460 340 {}
N 460 340 720 340 {}
N 720 340 840 340 {}
N 460 340 460 440 {}
N 460 500 460 620 {}
N 720 340 720 440 {}
N 720 500 720 620 {}
N -1100 620 -380 620 {}
N -380 620 460 620 {}
N 460 620 720 620 {}
C {ipin.sym} -1100 -300 0 0 {name=p7 lab=drvp}
C {ipin.sym} -1100 460 0 0 {name=p8 lab=drvn}
C {iopin.sym} 1200 -460 0 0 {name=p9 lab=colp}
C {iopin.sym} 1200 -400 0 0 {name=p10 lab=coln}
C {ipin.sym} -1100 40 0 0 {name=p11 lab=vb_out}
C {ipin.sym} -1100 -670 0 0 {name=p12 lab=run_output}
C {iopin.sym} -1100 -800 0 1 {name=p13 lab=vdd}
C {iopin.sym} -1100 620 0 1 {name=p14 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -920 -720 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -620 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=1.68u pd=1.68u}
C {sg13g2_pr/rppd.sym} -700 -640 0 0 {name=R3 w=0.5e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -780 -670 1 0 {name=l1 sig_type=std_logic lab=hold_n}
C {sg13g2_pr/cap_cmim.sym} -580 -550 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -580 0 1 {name=l2 sig_type=std_logic lab=hold}
C {lab_pin.sym} -900 -480 1 1 {name=l3 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -900 -300 3 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -800 -220 2 0 {name=R1 w=1e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 -300 1 0 {name=l5 sig_type=std_logic lab=base_p}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -230 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
C {lab_pin.sym} -420 -230 0 0 {name=l6 sig_type=std_logic lab=hold}
C {lab_pin.sym} -580 -160 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -900 460 3 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -800 240 0 1 {name=R2 w=1e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 460 1 0 {name=l8 sig_type=std_logic lab=base_n}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 530 0 0 {name=M2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
C {lab_pin.sym} -420 530 0 0 {name=l9 sig_type=std_logic lab=hold}
C {sg13g2_pr/rppd.sym} -660 90 0 1 {name=RR w=0.5e-6 l=7.51e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 120 1 0 {name=l11 sig_type=std_logic lab=mirror_b}
C {sg13g2_pr/npn13G2.sym} -520 120 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} -470 120 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -400 140 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -240 90 0 0 {name=RX w=0.5e-6 l=48.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -220 210 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -170 210 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -60 160 1 1 {name=l15 sig_type=std_logic lab=limit_b}
C {sg13g2_pr/npn13G2.sym} 140 160 0 0 {name=QL model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 190 1 1 {name=l17 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 -300 0 0 {name=QP[5:0] model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 860 -300 0 1 {name=QN[5:0] model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 410 -300 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 810 -300 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 -300 0 1 {name=l20 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 420 340 1 0 {name=l23 sig_type=std_logic lab=tail}
C {sg13g2_pr/cap_cmim.sym} 460 470 0 0 {name=CT[2:0] model=cap_cmim w=66.5e-6 l=66.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 470 0 0 {name=RS[1:0] w=36e-6 l=1.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
