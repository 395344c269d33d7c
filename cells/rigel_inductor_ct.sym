v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist rigel_inductor_ct l=@l k=@k"
template="name=L1 spiceprefix=X l=3.9n k=0.4"
}
V {}
S {}
E {}
L 4 0 -60 0 -52.5 {}
L 4 0 52.5 0 60 {}
L 4 0 0 -20 0 {}
L 4 0 40 20 40 {}
A 4 0 -45 7.5 270 180 {}
A 4 0 -30 7.5 270 180 {}
A 4 0 -15 7.5 270 180 {}
A 4 0 15 7.5 270 180 {}
A 4 0 30 7.5 270 180 {}
A 4 0 45 7.5 270 180 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=a dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=b dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=tap dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=sub dir=inout}
T {@name} 10 -50 0 0 0.2 0.2 {}
T {l=@l k=@k} 10 -30 0 0 0.2 0.2 {}
