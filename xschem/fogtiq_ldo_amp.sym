v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vin dir=inout}
T {vin} -55 -76 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vbp dir=in}
T {vbp} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vcn dir=in}
T {vcn} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vref dir=in}
T {vref} -55 -16 0 0 0.2 0.2 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=vramp dir=in}
T {vramp} 55 -76 0 1 0.2 0.2 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=vfb dir=in}
T {vfb} 55 -56 0 1 0.2 0.2 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=gate dir=out}
T {gate} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
T {vss} 55 -16 0 1 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=en_vb dir=in}
T {en_vb} -55 4 0 0 0.2 0.2 {}
T {@symname} -55 -110 0 0 0.2 0.2 {}
T {@name} -55 95 0 0 0.2 0.2 {}
