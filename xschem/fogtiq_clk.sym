v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=sae dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=trk dir=out}
B 5 77.5 37.5 82.5 42.5 {name=trk_b dir=out}
B 5 77.5 17.5 82.5 22.5 {name=eq dir=out}
B 5 77.5 52.5 82.5 57.5 {name=eq_b dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=clk_enc dir=out}
B 5 77.5 -57.5 82.5 -52.5 {name=en_enc dir=out}
B 5 -42.5 -62.5 -37.5 -57.5 {name=dvdd dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=vin dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -60 -50 0 0 0.2 0.2 {}
T {@name} -60 70 0 0 0.2 0.2 {}
