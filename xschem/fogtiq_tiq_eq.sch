v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fogtiq_tiq_eq.sch} -200 -260 0 0 0.4 0.4 {}
T {Equalizing switch E_k between quantizer and gain inverter outputs} -200 -220 0 0 0.3 0.3 {}
T {M1: thick-oxide channel, about 23 kohm at vin 3.3 V and 60 kohm at 2.5 V and -40 C. A slot far from its} -200 160 0 0 0.2 0.2 {}
T {transition draws a bounded current while eq is high, and one left at a rail still balances within the track window} -200 180 0 0 0.2 0.2 {}
T {M2, M3: dummies on eq_b take back the channel charge of M1 as it opens. At 0.7 of half its area the} -200 210 0 0 0.2 0.2 {}
T {mid-scale transition moves least with VIN, since the slowed edge already returns part of the charge} -200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=3.25u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=eq}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=g}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=2.25u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=q}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=eq_b}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=2.25u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=g}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=eq_b}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=g}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=q}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=g}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=eq}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=eq_b}
C {iopin.sym} -200 40 0 0 {name=p5 lab=vss}
