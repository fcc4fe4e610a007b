v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vin dir=inout}
T {vin} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=en dir=in}
T {en} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=dvdd dir=inout}
T {dvdd} -55 -16 0 0 0.2 0.2 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=en_v dir=out}
T {en_v} 55 -56 0 1 0.2 0.2 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=en_vb dir=out}
T {en_vb} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
T {vss} 55 -16 0 1 0.2 0.2 {}
T {@symname} -55 -90 0 0 0.2 0.2 {}
T {@name} -55 75 0 0 0.2 0.2 {}
