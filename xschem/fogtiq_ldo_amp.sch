v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fogtiq_ldo_amp.sch} -100 -300 0 0 0.4 0.4 {}
T {Two-stage error amplifier driving the pass gate} -100 -270 0 0 0.3 0.3 {}
T {M8 keeps the M7 to M6 ratio exact as the gate follows VIN} -100 -230 0 0 0.2 0.2 {}
T {M1: 32/2, tail of two bias currents} -40 60 0 0 0.2 0.2 {}
T {M2: 40/1, near weak inversion for 0.6 V input} 440 60 0 0 0.2 0.2 {}
T {M3: 40/1, the lower of vref and vramp leads} 920 60 0 0 0.2 0.2 {}
T {M4: 40/1, matches M2} 1400 60 0 0 0.2 0.2 {}
T {M5: 4/2, diode load, gain near 1} -40 380 0 0 0.2 0.2 {}
T {M6: 4/2, matches M5} 440 380 0 0 0.2 0.2 {}
T {M7: 16/2, four times M6} 920 380 0 0 0.2 0.2 {}
T {M8: 16/2, cascode holds n5 near x2} 1400 380 0 0 0.2 0.2 {}
T {M9: 64/2, current-source load, four bias currents} -40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ntail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 500 -30 0 0 {name=l7 lab=ntail}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=ntail}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=vramp}
C {lab_pin.sym} 980 -30 0 0 {name=l11 lab=ntail}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=ntail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=M4 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l13 lab=x2}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=vfb}
C {lab_pin.sym} 1460 -30 0 0 {name=l15 lab=ntail}
C {lab_pin.sym} 1460 0 0 0 {name=l16 lab=ntail}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=x1}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 320 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 460 320 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 500 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 500 320 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 320 0 0 {name=M7 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l25 lab=n5}
C {lab_pin.sym} 940 320 0 0 {name=l26 lab=x2}
C {lab_pin.sym} 980 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 980 320 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 320 0 0 {name=M8 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 1420 320 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 1460 350 0 0 {name=l31 lab=n5}
C {lab_pin.sym} 1460 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M9 l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l33 lab=gate}
C {lab_pin.sym} -20 640 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 20 610 0 0 {name=l35 lab=vin}
C {lab_pin.sym} 20 640 0 0 {name=l36 lab=vin}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=vbp}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=vcn}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=vref}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=vramp}
C {ipin.sym} -300 0 0 0 {name=p6 lab=vfb}
C {opin.sym} -300 40 0 0 {name=p7 lab=gate}
C {iopin.sym} -300 80 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l37 lab=ntail}
C {lab_pin.sym} -20 960 0 0 {name=l38 lab=en_vb}
C {lab_pin.sym} 20 990 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l40 lab=vss}
T {M10: 4/0.5, holds the tail at vss while disabled; left floating, the input pair's gates pulled it below vss as vramp emptied} -40 1020 0 0 0.2 0.2 {}
C {ipin.sym} -300 120 0 0 {name=p9 lab=en_vb}
