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
L 4 40 0 60 0 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ain dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=hold dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=trk dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=trk_b dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vin dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {ain} -35 -25 0 0 0.15 0.15 {}
T {trk} -35 -5 0 0 0.15 0.15 {}
T {trk_b} -35 15 0 0 0.15 0.15 {}
T {hold} 5 -5 0 0 0.15 0.15 {}
T {@symname} -35 -75 0 0 0.2 0.2 {}
T {@name} 10 45 0 0 0.2 0.2 {}
