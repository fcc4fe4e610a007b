v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fogtiq_saff_latch.sch} -400 -340 0 0 0.4 0.4 {}
T {StrongARM latch with NAND SR latch} -400 -300 0 0 0.4 0.4 {}
T {out is high when inp > inn at the sae rise; sae low precharges, SR latch holds} -400 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1 2u/0.45u: input pair, L 0.45 lowers Vt; 0.9 um2 for offset} 40 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=xl}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 400 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l4 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2 2u/0.45u: input pair, matched to M1} 440 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l5 lab=xr}
C {lab_pin.sym} 380 400 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 400 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 430 0 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M0 4u/0.13u: tail switch, wide for fast integration} 240 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 570 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 180 600 0 0 {name=l10 lab=sae}
C {lab_pin.sym} 220 600 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 630 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3 1u/0.13u: regeneration NMOS} 40 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=sl}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=sr}
C {lab_pin.sym} 20 200 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l16 lab=xl}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4 1u/0.13u: regeneration NMOS} 440 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=sr}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=sl}
C {lab_pin.sym} 420 200 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 230 0 0 {name=l20 lab=xr}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5 1u/0.13u: regeneration PMOS} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=sr}
C {lab_pin.sym} 20 0 0 0 {name=l23 lab=dvdd}
C {lab_pin.sym} 20 30 0 0 {name=l24 lab=sl}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6 1u/0.13u: regeneration PMOS} 440 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=dvdd}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=sl}
C {lab_pin.sym} 420 0 0 0 {name=l27 lab=dvdd}
C {lab_pin.sym} 420 30 0 0 {name=l28 lab=sr}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M7 0.5u/0.13u: output precharge, 5 ns to restore} -260 40 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -30 0 0 {name=l29 lab=dvdd}
C {lab_pin.sym} -320 0 0 0 {name=l30 lab=sae}
C {lab_pin.sym} -280 0 0 0 {name=l31 lab=dvdd}
C {lab_pin.sym} -280 30 0 0 {name=l32 lab=sl}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M8 0.5u/0.13u: output precharge} 740 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -30 0 0 {name=l33 lab=dvdd}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=sae}
C {lab_pin.sym} 720 0 0 0 {name=l35 lab=dvdd}
C {lab_pin.sym} 720 30 0 0 {name=l36 lab=sr}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M9 0.5u/0.13u: drain precharge, clears memory} -260 340 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 270 0 0 {name=l37 lab=dvdd}
C {lab_pin.sym} -320 300 0 0 {name=l38 lab=sae}
C {lab_pin.sym} -280 300 0 0 {name=l39 lab=dvdd}
C {lab_pin.sym} -280 330 0 0 {name=l40 lab=xl}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M10 0.5u/0.13u: drain precharge} 740 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 270 0 0 {name=l41 lab=dvdd}
C {lab_pin.sym} 680 300 0 0 {name=l42 lab=sae}
C {lab_pin.sym} 720 300 0 0 {name=l43 lab=dvdd}
C {lab_pin.sym} 720 330 0 0 {name=l44 lab=xr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M11 1u/0.13u: drives t and 5 fF load} 1140 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -30 0 0 {name=l45 lab=dvdd}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=sl}
C {lab_pin.sym} 1120 0 0 0 {name=l47 lab=dvdd}
C {lab_pin.sym} 1120 30 0 0 {name=l48 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M12 0.5u/0.13u: hold pull-up} 1440 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l49 lab=dvdd}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=outb}
C {lab_pin.sym} 1420 0 0 0 {name=l51 lab=dvdd}
C {lab_pin.sym} 1420 30 0 0 {name=l52 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M13 1u/0.13u: feedback on top, 2x for stack} 1140 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 220 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1080 250 0 0 {name=l54 lab=outb}
C {lab_pin.sym} 1120 250 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1120 280 0 0 {name=l56 lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M14 1u/0.13u: sense on bottom: same load in either state} 1140 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 420 0 0 {name=l57 lab=n1}
C {lab_pin.sym} 1080 450 0 0 {name=l58 lab=sl}
C {lab_pin.sym} 1120 450 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1120 480 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M15 1u/0.13u: mirrors M11 for equal sense load} 1840 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l61 lab=dvdd}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=sr}
C {lab_pin.sym} 1820 0 0 0 {name=l63 lab=dvdd}
C {lab_pin.sym} 1820 30 0 0 {name=l64 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M16 0.5u/0.13u: hold pull-up} 2140 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l65 lab=dvdd}
C {lab_pin.sym} 2080 0 0 0 {name=l66 lab=out}
C {lab_pin.sym} 2120 0 0 0 {name=l67 lab=dvdd}
C {lab_pin.sym} 2120 30 0 0 {name=l68 lab=outb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M17 1u/0.13u: mirrors M13} 1840 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 220 0 0 {name=l69 lab=outb}
C {lab_pin.sym} 1780 250 0 0 {name=l70 lab=out}
C {lab_pin.sym} 1820 250 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 280 0 0 {name=l72 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M18 1u/0.13u: mirrors M14} 1840 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 420 0 0 {name=l73 lab=n2}
C {lab_pin.sym} 1780 450 0 0 {name=l74 lab=sr}
C {lab_pin.sym} 1820 450 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1820 480 0 0 {name=l76 lab=vss}
C {ipin.sym} -700 0 0 0 {name=p1 lab=sae}
C {ipin.sym} -700 60 0 0 {name=p2 lab=inp}
C {ipin.sym} -700 120 0 0 {name=p3 lab=inn}
C {opin.sym} -700 180 0 0 {name=p4 lab=out}
C {iopin.sym} -700 240 0 0 {name=p5 lab=dvdd}
C {iopin.sym} -700 300 0 0 {name=p6 lab=vss}
