v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fogtiq_ldo_enable.sch} -100 -300 0 0 0.4 0.4 {}
T {Enable level shifter, dvdd-level en to the VIN domain} -100 -270 0 0 0.3 0.3 {}
T {A ratioed stage: en_v is high only while M1 and M7 both conduct, so it is low whenever en or dvdd is low,} -100 -240 0 0 0.2 0.2 {}
T {also with dvdd off and en left floating by an unpowered host. It draws nothing from VIN while disabled.} -100 -220 0 0 0.2 0.2 {}
T {M8 pulls an undriven en low. en_v and en_vb swing 0 to VIN.} -100 -200 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=en}
C {iopin.sym} -300 -140 0 0 {name=p6 lab=dvdd}
C {opin.sym} -300 -120 0 0 {name=p3 lab=en_v}
C {opin.sym} -300 -80 0 0 {name=p4 lab=en_vb}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=series}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: 2/0.5, still far stronger than M2 with a 1.08 V gate at ss_cold; its small channel leaves less charge on x as en falls} -40 60 0 0 0.2 0.2 {}
T {(x 0.17 V below vss at tt, 0.29 V with 8/0.5); en switches at 0.60 to 0.77 V over the corners in a DC sweep of this stage} -40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M7 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=series}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=dvdd}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=vss}
T {M7: 8/0.5, thick oxide gated by dvdd, so x stays at VIN while dvdd is off whatever en floats at} -40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 500 -30 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=vin}
T {M2: 0.3/6, weak load, a few uA while enabled, none while disabled} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l9 lab=en_v}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 980 -30 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=vin}
T {M3: 2/0.5, inverter to en_v} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l13 lab=en_v}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 1460 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l16 lab=vss}
T {M4: 1/0.5} 1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l17 lab=en_vb}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=en_v}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=vin}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=vin}
T {M5: 2/0.5, inverter to en_vb} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 320 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l21 lab=en_vb}
C {lab_pin.sym} 460 320 0 0 {name=l22 lab=en_v}
C {lab_pin.sym} 500 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 500 320 0 0 {name=l24 lab=vss}
T {M6: 1/0.5} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 320 0 0 {name=M8 l=50u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l29 lab=en}
C {lab_pin.sym} 940 320 0 0 {name=l30 lab=vin}
C {lab_pin.sym} 980 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 980 320 0 0 {name=l32 lab=vss}
T {M8: 0.4/50, gate on VIN, which is there whenever the regulator could start. A host holding en high} 920 380 0 0 0.2 0.2 {}
T {feeds it 1.4 to 2.1 uA. At ff_hot a leak onto en must pass 0.84 uA to lift en to its 0.51 V switching point.} 920 400 0 0 0.2 0.2 {}
T {0.4 um wide, since 0.3 um leaves its ThickGateOx under the 0.86 um least width} 920 420 0 0 0.2 0.2 {}
