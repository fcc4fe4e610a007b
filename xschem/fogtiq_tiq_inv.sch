v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TIQ inverter, sizes set per instance} -200 -220 0 0 0.4 0.4 {}
T {fingers of at most 4 um: wider single fingers leave the model's range and Vm turns back} -200 200 0 0 0.25 0.25 {}
T {long L keeps both devices out of weak inversion at ss_cold} -200 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=\{lenp\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=\{lenn\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=out}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=vreg}
C {lab_pin.sym} 20 -60 0 0 {name=l6 lab=vreg}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 200 0 0 0 {name=p2 lab=out}
C {iopin.sym} 200 -100 0 0 {name=p3 lab=vreg}
C {iopin.sym} 200 100 0 0 {name=p4 lab=vss}
