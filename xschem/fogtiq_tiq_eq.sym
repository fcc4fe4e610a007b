v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 40 -10 60 -10 {}
L 4 -60 10 -40 10 {}
L 4 40 10 60 10 {}
L 4 0 30 0 50 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=q dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=g dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=eq dir=in}
B 5 57.5 7.5 62.5 12.5 {name=eq_b dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {q} -35 -15 0 0 0.15 0.15 {}
T {g} 25 -15 0 0 0.15 0.15 {}
T {eq} -35 5 0 0 0.15 0.15 {}
T {eq_b} 12 5 0 0 0.15 0.15 {}
T {@symname} -35 -45 0 0 0.2 0.2 {}
T {@name} 10 35 0 0 0.2 0.2 {}
