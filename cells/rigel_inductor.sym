v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist rigel_inductor l=@l"
template="name=L1 spiceprefix=X l=3.9n"
}
V {}
S {}
E {}
L 4 0 -30 0 -22.5 {}
L 4 0 22.5 0 30 {}
L 4 0 0 20 0 {}
A 4 0 -15 7.5 270 180 {}
A 4 0 0 7.5 270 180 {}
A 4 0 15 7.5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=n dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=sub dir=inout}
T {@name} -30 -20 0 0 0.2 0.2 {}
T {@l} -30 5 0 0 0.2 0.2 {}
