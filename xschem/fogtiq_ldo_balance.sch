v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fogtiq_ldo_balance.sch} -100 -300 0 0 0.4 0.4 {}
T {Hold-phase load that keeps the rail's draw steady} -100 -270 0 0 0.3 0.3 {}
T {M1, M2: 21 self-biased copies of the array's gain inverter, about 300 uA at tt.} -40 80 0 0 0.2 0.2 {}
T {The array draws about 420 uA with E_k closed and 240 uA on average when clocked,} -40 100 0 0 0.2 0.2 {}
T {so the copies add 180 uA over the hold phase (0.6 of a period) and the LDO sees} -40 120 0 0 0.2 0.2 {}
T {the same load idle and clocked. Without them vreg jumped 46 mV at a clock start.} -40 140 0 0 0.2 0.2 {}
T {M3: 20/0.45, drops a few mV, switched by eq_b so its edges follow E_k's} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=3u ng=1 m=21 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vreg}
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=vreg}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=foot}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M3 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=foot}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=eq_b}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vreg}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=eq_b}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vss}
