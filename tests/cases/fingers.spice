* three fingers of one device, source and drain swapped on the middle one,
* one finger of another gate, a capacitor and a resistor
.subckt pair a b g h vdd
X0 a g vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=5u w=10u l=0.4u pre_layout=0
X1 vdd g a vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=5u w=10u l=0.4u pre_layout=0
X2 a g vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=5u w=10u l=0.4u pre_layout=0
X3 b h vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=5u w=5u l=0.4u pre_layout=0
X4 a b gnd rppd l=2u w=0.5u b=0
Cw0 a b 1.5e-15
.ends pair
