v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp lenn=@lenn lenp=@lenp ngn=@ngn ngp=@ngp"
template="name=x1 wn=1u wp=1u lenn=1u lenp=1u ngn=1 ngp=1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -11 {}
L 4 0 11 0 40 {}
A 4 17.5 0 2.5 180 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vreg dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -25 -55 0 0 0.2 0.2 {}
T {@name} 10 20 0 0 0.2 0.2 {}
