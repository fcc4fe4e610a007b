v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 14 -34 20 {}
L 4 -34 20 -40 26 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=sae dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=dvdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {sae} -35 -26 0 0 0.12 0.12 {}
T {+} -35 -6 0 0 0.12 0.12 {}
T {-} -35 14 0 0 0.12 0.12 {}
T {@symname} -40 -75 0 0 0.2 0.2 {}
T {@name} 45 25 0 0 0.2 0.2 {}
