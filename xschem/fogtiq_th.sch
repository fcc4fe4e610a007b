v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fogtiq_th.sch} -100 -300 0 0 0.4 0.4 {}
T {Track-and-hold, thick-oxide gate and MIM hold capacitor} -100 -270 0 0 0.3 0.3 {}
T {main NMOS: 48 um gives about 85 ohm at ain 0.9 V, ss_cold, for 4 pF} -100 80 0 0 0.2 0.2 {}
T {main PMOS: half width, conducts near the top at tt and ff} 120 110 0 0 0.2 0.2 {}
T {dummies: 0.6 of the main widths. The dummy channel forms while} 320 80 0 0 0.2 0.2 {}
T {the main switch still conducts, so half size under-cancels} 320 100 0 0 0.2 0.2 {}
T {and leaves a pedestal that grows with VIN} 320 120 0 0 0.2 0.2 {}
T {hold: 51.6 um square, about 4 pF. Quantizers still slewing after a large step} 740 80 0 0 0.2 0.2 {}
T {kick their gate-drain charge into hold, and 1 pF left 12.7 mV at ss_cold} 740 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.4u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=28.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=0.4u w=14.4u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ain}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=trk}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=hold}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ain}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=trk_b}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=hold}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=trk_b}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=hold}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=hold}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=trk}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=vin}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=hold}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=hold}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
C {ipin.sym} -100 -200 0 0 {name=p1 lab=ain}
C {opin.sym} 900 -200 0 0 {name=p2 lab=hold}
C {ipin.sym} -100 -160 0 0 {name=p3 lab=trk}
C {ipin.sym} -100 -120 0 0 {name=p4 lab=trk_b}
C {iopin.sym} 900 -160 0 0 {name=p5 lab=vin}
C {iopin.sym} 900 -120 0 0 {name=p6 lab=vss}
