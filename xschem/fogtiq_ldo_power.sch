v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fogtiq_ldo_power.sch} -100 -300 0 0 0.4 0.4 {}
T {Pass device, clamp, compensation, divider and decoupling} -100 -270 0 0 0.3 0.3 {}
T {clamp: four diodes keep the pass Vsg under 3.3 V} -100 -230 0 0 0.2 0.2 {}
T {M1: 200/0.5, gm over 2 mS at least draw, ff_hot} -40 60 0 0 0.2 0.2 {}
T {M2: 2/0.5, holds the pass off until biased} 440 60 0 0 0.2 0.2 {}
T {M3: 20/0.5, clamp diode 1 of 4} 920 60 0 0 0.2 0.2 {}
T {M4: 20/0.5, clamp diode 2 of 4} 1400 60 0 0 0.2 0.2 {}
T {M5: 20/0.5, clamp diode 3 of 4} -40 380 0 0 0.2 0.2 {}
T {M6: 20/0.5, clamp diode 4 of 4} 440 380 0 0 0.2 0.2 {}
T {R1: 7.4 kohm, zero near the output pole} 920 380 0 0 0.2 0.2 {}
T {C1: 1.7 pF Miller, UGF near 6 MHz at tt} 1400 380 0 0 0.2 0.2 {}
T {R2: 60 kohm divider leg} -40 700 0 0 0.2 0.2 {}
T {R3: 60 kohm divider leg} 440 700 0 0 0.2 0.2 {}
T {R4: bleeder 4 kohm, 300 uA at tt} 920 700 0 0 0.2 0.2 {}
T {C2: 40 pF decoupling, 16 units, each under the kit's 5625 um2 MIM limit} 1400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vreg}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=rdy}
C {lab_pin.sym} 500 -30 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M3 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l9 lab=c1}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 980 -30 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=M4 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l13 lab=c2}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=c2}
C {lab_pin.sym} 1460 -30 0 0 {name=l15 lab=c1}
C {lab_pin.sym} 1460 0 0 0 {name=l16 lab=c1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M5 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l17 lab=c3}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=c3}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=c2}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=c2}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 320 0 0 {name=M6 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 350 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 460 320 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 500 290 0 0 {name=l23 lab=c3}
C {lab_pin.sym} 500 320 0 0 {name=l24 lab=c3}
C {sg13g2_pr/rhigh.sym} 960 320 0 0 {name=R1 w=1e-6 l=5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 290 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 960 350 0 0 {name=l26 lab=nz}
C {sg13g2_pr/cap_cmim.sym} 1440 320 0 0 {name=C1 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=l27 lab=nz}
C {lab_pin.sym} 1440 350 0 0 {name=l28 lab=vreg}
C {sg13g2_pr/rhigh.sym} 0 640 0 0 {name=R2 w=1e-6 l=40.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l29 lab=vreg}
C {lab_pin.sym} 0 670 0 0 {name=l30 lab=vtap}
C {sg13g2_pr/rhigh.sym} 480 640 0 0 {name=R3 w=1e-6 l=40.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 610 0 0 {name=l31 lab=vtap}
C {lab_pin.sym} 480 670 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rhigh.sym} 960 640 0 0 {name=R4 w=10e-6 l=28e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 610 0 0 {name=l33 lab=vreg}
C {lab_pin.sym} 960 670 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 640 0 0 {name=C2 model=cap_cmim w=41u l=41u m=16 spiceprefix=X}
C {lab_pin.sym} 1440 610 0 0 {name=l35 lab=vreg}
C {lab_pin.sym} 1440 670 0 0 {name=l36 lab=vss}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=rdy}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=gate}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vreg}
C {opin.sym} -300 -40 0 0 {name=p5 lab=vtap}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l37 lab=gate}
C {lab_pin.sym} -20 960 0 0 {name=l38 lab=en_v}
C {lab_pin.sym} 20 930 0 0 {name=l39 lab=vin}
C {lab_pin.sym} 20 960 0 0 {name=l40 lab=vin}
T {M7: 4/0.5, turns the pass device off within a few ns of en_v falling} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 960 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 0 {name=l41 lab=vreg}
C {lab_pin.sym} 460 960 0 0 {name=l42 lab=en_vb}
C {lab_pin.sym} 500 990 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 500 960 0 0 {name=l44 lab=vss}
T {M8: 2/1, empties the 40 pF rail in about a microsecond, slower than vramp} 440 1020 0 0 0.2 0.2 {}
C {ipin.sym} -300 40 0 0 {name=p7 lab=en_v}
C {ipin.sym} -300 80 0 0 {name=p8 lab=en_vb}
