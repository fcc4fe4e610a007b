v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fogtiq_ldo_soft.sch} -100 -300 0 0 0.4 0.4 {}
T {Soft-start ramp for the error amplifier} -100 -270 0 0 0.3 0.3 {}
T {M1: 3/2, about 1 uA at tt} -40 60 0 0 0.2 0.2 {}
T {C1: 1.3 pF, 0.6 V in 0.8 us at tt, which keeps the wake-up after an en-low pulse short} 440 60 0 0 0.2 0.2 {}
T {M2: 2/1, reset until the bias runs} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vramp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=vramp}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l7 lab=vramp}
C {lab_pin.sym} 940 0 0 0 {name=l8 lab=su}
C {lab_pin.sym} 980 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=vss}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=vbp}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=su}
C {opin.sym} -300 -80 0 0 {name=p4 lab=vramp}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l11 lab=vramp}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=en_vb}
C {lab_pin.sym} 1460 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l14 lab=vss}
T {M3: 1/1, empties C1 within 20 ns, so every start begins from zero, slowly enough that the input pair's tail follows} 1400 60 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p6 lab=en_vb}
