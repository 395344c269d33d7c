v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=inout}
L 4 -100 0 -80 0 {}
T {iref} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=run_bias dir=in}
L 4 -100 20 -80 20 {}
T {run_bias} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vb_in dir=out}
L 4 100 0 80 0 {}
T {vb_in} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vb_tail dir=out}
L 4 100 20 80 20 {}
T {vb_tail} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vb_out dir=out}
L 4 100 40 80 40 {}
T {vb_out} 75 34 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vdd_driver dir=out}
L 4 100 100 80 100 {}
T {vdd_driver} 75 94 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
L 4 -100 40 -80 40 {}
T {vdd} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=gnd dir=inout}
L 4 -100 60 -80 60 {}
T {gnd} -75 54 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=loop_a dir=inout}
L 4 100 60 80 60 {}
T {loop_a} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=loop_b dir=inout}
L 4 100 80 80 80 {}
T {loop_b} 75 74 0 1 0.2 0.2 {}
T {@symname} -70 125 0 0 0.25 0.25 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
