v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fogtiq_ldo_bias.sch} -100 -300 0 0 0.4 0.4 {}
T {Constant-gm bias with start-up and ready flags} -100 -270 0 0 0.3 0.3 {}
T {su is high and rdy low until the bias current flows} -100 -230 0 0 0.2 0.2 {}
T {M1: 16/2, low Vsg leaves mirror headroom at ff_hot} -40 60 0 0 0.2 0.2 {}
T {M2: 16/2, matches M1} 440 60 0 0 0.2 0.2 {}
T {M3: 4/2, unit device} 920 60 0 0 0.2 0.2 {}
T {M4: 16/2, four units} 1400 60 0 0 0.2 0.2 {}
T {R1: rppd 21 kohm, 5.5 uA at tt; low spread keeps UGF in 5 to 7 MHz} -40 380 0 0 0.2 0.2 {}
T {M5: 0.3/40, weak pull-up under 1 uA} 440 380 0 0 0.2 0.2 {}
T {M6: 4/2, one unit overrides M5} 920 380 0 0 0.2 0.2 {}
T {M7: 0.5/2, start-up kick} 1400 380 0 0 0.2 0.2 {}
T {M8: 2/2, raises rdy once biased} -40 700 0 0 0.2 0.2 {}
T {M9: 1/1, holds rdy low during start-up} 440 700 0 0 0.2 0.2 {}
T {M10: 16/2, one bias current} 920 700 0 0 0.2 0.2 {}
T {M11: 4/2, two units stacked} 1400 700 0 0 0.2 0.2 {}
T {M12: 4/2, lower unit} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 500 -30 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 980 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1460 30 0 0 {name=l15 lab=nr}
C {lab_pin.sym} 1460 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 0 350 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 320 0 0 {name=M5 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 350 0 0 {name=l19 lab=su}
C {lab_pin.sym} 460 320 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 500 290 0 0 {name=l21 lab=vin}
C {lab_pin.sym} 500 320 0 0 {name=l22 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 320 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l23 lab=su}
C {lab_pin.sym} 940 320 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 980 350 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 980 320 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 320 0 0 {name=M7 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l27 lab=kick}
C {lab_pin.sym} 1420 320 0 0 {name=l28 lab=su}
C {lab_pin.sym} 1460 350 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1460 320 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l31 lab=rdy}
C {lab_pin.sym} -20 640 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 20 610 0 0 {name=l33 lab=vin}
C {lab_pin.sym} 20 640 0 0 {name=l34 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 640 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 610 0 0 {name=l35 lab=rdy}
C {lab_pin.sym} 460 640 0 0 {name=l36 lab=su}
C {lab_pin.sym} 500 670 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 500 640 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 640 0 0 {name=M10 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 670 0 0 {name=l39 lab=vcn}
C {lab_pin.sym} 940 640 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 980 610 0 0 {name=l41 lab=vin}
C {lab_pin.sym} 980 640 0 0 {name=l42 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 640 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 610 0 0 {name=l43 lab=vcn}
C {lab_pin.sym} 1420 640 0 0 {name=l44 lab=vcn}
C {lab_pin.sym} 1460 670 0 0 {name=l45 lab=nc}
C {lab_pin.sym} 1460 640 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l47 lab=nc}
C {lab_pin.sym} -20 960 0 0 {name=l48 lab=nc}
C {lab_pin.sym} 20 990 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l50 lab=vss}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {opin.sym} -300 -160 0 0 {name=p2 lab=vbp}
C {opin.sym} -300 -120 0 0 {name=p3 lab=vcn}
C {opin.sym} -300 -80 0 0 {name=p4 lab=su}
C {opin.sym} -300 -40 0 0 {name=p5 lab=rdy}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 960 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 460 960 0 0 {name=l52 lab=en_v}
C {lab_pin.sym} 500 990 0 0 {name=l53 lab=kick}
C {lab_pin.sym} 500 960 0 0 {name=l54 lab=vss}
T {M13: 1/0.5, between vbp and the kick, off while disabled so M7 cannot fight M14; above M7, so its channel charge never lifts vbp - kick past VIN} 440 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 960 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 990 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 940 960 0 0 {name=l56 lab=en_v}
C {lab_pin.sym} 980 930 0 0 {name=l57 lab=vin}
C {lab_pin.sym} 980 960 0 0 {name=l58 lab=vin}
T {M14: 2/0.5, holds vbp at VIN while disabled: every mirror off} 920 1020 0 0 0.2 0.2 {}
C {ipin.sym} -300 40 0 0 {name=p7 lab=en_v}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 960 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 0 {name=l59 lab=rdy}
C {lab_pin.sym} 1420 960 0 0 {name=l60 lab=en_vb}
C {lab_pin.sym} 1460 990 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1460 960 0 0 {name=l62 lab=vss}
T {M15: 2/0.5, holds rdy low while disabled; left floating it was pushed above VIN as the pass gate rose} 1400 1020 0 0 0.2 0.2 {}
C {ipin.sym} -300 80 0 0 {name=p8 lab=en_vb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=M16 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -20 1280 0 0 {name=l64 lab=su}
C {lab_pin.sym} 20 1310 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l66 lab=vss}
T {M16: 4/2 gate capacitor on su, so the kick's first swing at wake-up moves su less} -40 1340 0 0 0.2 0.2 {}
