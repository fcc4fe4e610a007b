v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fogtiq_clk: sae on dvdd, trk and trk_b on vin} 0 -500 0 0 0.4 0.4 {}
T {input stage: NOR of clk and the held enable, so en low reads as clk idling high (tracking, sae low)} 0 -420 0 0 0.2 0.2 {}
T {M1, M31: 2/0.13 in series, the pull-up of one 1 um device on the sample edge} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 120 -330 0 0 {name=l102 lab=nor_mid}
C {lab_pin.sym} 120 -300 0 0 {name=l103 lab=dvdd}
C {lab_pin.sym} 120 -270 0 0 {name=l104 lab=clk_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 120 -130 0 0 {name=l106 lab=clk_b}
C {lab_pin.sym} 120 -100 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 120 -70 0 0 {name=l108 lab=vss}
T {taper x3 toward the sae load} 400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l109 lab=clk_b}
C {lab_pin.sym} 420 -330 0 0 {name=l110 lab=dvdd}
C {lab_pin.sym} 420 -300 0 0 {name=l111 lab=dvdd}
C {lab_pin.sym} 420 -270 0 0 {name=l112 lab=clk_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l113 lab=clk_b}
C {lab_pin.sym} 420 -130 0 0 {name=l114 lab=clk_1}
C {lab_pin.sym} 420 -100 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 -70 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l117 lab=clk_1}
C {lab_pin.sym} 720 -330 0 0 {name=l118 lab=dvdd}
C {lab_pin.sym} 720 -300 0 0 {name=l119 lab=dvdd}
C {lab_pin.sym} 720 -270 0 0 {name=l120 lab=clk_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l121 lab=clk_1}
C {lab_pin.sym} 720 -130 0 0 {name=l122 lab=clk_2}
C {lab_pin.sym} 720 -100 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 720 -70 0 0 {name=l124 lab=sae_mid}
T {sae pulse: NAND with clk_late_b ends sae as trk rises, so the latch reset lands while E_k can absorb it} 600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -300 0 0 {name=M27 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 -300 0 0 {name=l137 lab=clk_late_b}
C {lab_pin.sym} 870 -330 0 0 {name=l138 lab=dvdd}
C {lab_pin.sym} 870 -300 0 0 {name=l139 lab=dvdd}
C {lab_pin.sym} 870 -270 0 0 {name=l140 lab=clk_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=M28 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 50 0 0 {name=l141 lab=clk_late_b}
C {lab_pin.sym} 720 20 0 0 {name=l142 lab=sae_mid}
C {lab_pin.sym} 720 50 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 720 80 0 0 {name=l144 lab=vss}
T {sae driver: 15 StrongARM clock inputs and the bank's line} 1000 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M7 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l125 lab=clk_2}
C {lab_pin.sym} 1020 -330 0 0 {name=l126 lab=dvdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l127 lab=dvdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l128 lab=sae}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M8 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l129 lab=clk_2}
C {lab_pin.sym} 1020 -130 0 0 {name=l130 lab=sae}
C {lab_pin.sym} 1020 -100 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1020 -70 0 0 {name=l132 lab=vss}
T {sae-to-trk delay: rppd and MIM spread far less over corners than rhigh or a gate chain} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l201 lab=clk_b}
C {lab_pin.sym} 100 230 0 0 {name=l202 lab=delay_rc}
T {rppd, about 10 kohm: 1.2 ns of sae-to-trk at ff_hot, 3.6 ns of track at ss_cold} 120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 300 0 0 {name=C1 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 270 0 0 {name=l203 lab=delay_rc}
C {lab_pin.sym} 250 330 0 0 {name=l204 lab=vss}
T {about 75 fF} 270 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l205 lab=delay_rc}
C {lab_pin.sym} 420 170 0 0 {name=l206 lab=dvdd}
C {lab_pin.sym} 420 200 0 0 {name=l207 lab=dvdd}
C {lab_pin.sym} 420 230 0 0 {name=l208 lab=clk_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l209 lab=delay_rc}
C {lab_pin.sym} 420 370 0 0 {name=l210 lab=clk_late}
C {lab_pin.sym} 420 400 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 420 430 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l237 lab=clk_late}
C {lab_pin.sym} 520 170 0 0 {name=l238 lab=dvdd}
C {lab_pin.sym} 520 200 0 0 {name=l239 lab=dvdd}
C {lab_pin.sym} 520 230 0 0 {name=l240 lab=clk_late_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l241 lab=clk_late}
C {lab_pin.sym} 520 370 0 0 {name=l242 lab=clk_late_b}
C {lab_pin.sym} 520 400 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 520 430 0 0 {name=l244 lab=vss}
T {hold request: high when clk or clk_late is low, so the sample edge skips the delay} 600 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l213 lab=clk_1}
C {lab_pin.sym} 720 170 0 0 {name=l214 lab=dvdd}
C {lab_pin.sym} 720 200 0 0 {name=l215 lab=dvdd}
C {lab_pin.sym} 720 230 0 0 {name=l216 lab=hold_req}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l217 lab=clk_late}
C {lab_pin.sym} 920 170 0 0 {name=l218 lab=dvdd}
C {lab_pin.sym} 920 200 0 0 {name=l219 lab=dvdd}
C {lab_pin.sym} 920 230 0 0 {name=l220 lab=hold_req}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l221 lab=clk_1}
C {lab_pin.sym} 720 370 0 0 {name=l222 lab=hold_req}
C {lab_pin.sym} 720 400 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 720 430 0 0 {name=l224 lab=nand_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 550 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 550 0 0 {name=l225 lab=clk_late}
C {lab_pin.sym} 720 520 0 0 {name=l226 lab=nand_mid}
C {lab_pin.sym} 720 550 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 720 580 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l229 lab=hold_req}
C {lab_pin.sym} 1120 170 0 0 {name=l230 lab=dvdd}
C {lab_pin.sym} 1120 200 0 0 {name=l231 lab=dvdd}
C {lab_pin.sym} 1120 230 0 0 {name=l232 lab=track_req}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l233 lab=hold_req}
C {lab_pin.sym} 1120 370 0 0 {name=l234 lab=track_req}
C {lab_pin.sym} 1120 400 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1120 430 0 0 {name=l236 lab=vss}
T {level shifter: wide thick-oxide pull-downs, since dvdd is only 1.08 V at ss_cold} 0 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=M17 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 900 0 0 {name=l301 lab=hold_req}
C {lab_pin.sym} 120 870 0 0 {name=l302 lab=shift_b}
C {lab_pin.sym} 120 900 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 120 930 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=M18 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l305 lab=track_req}
C {lab_pin.sym} 420 870 0 0 {name=l306 lab=shift}
C {lab_pin.sym} 420 900 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 420 930 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 750 0 0 {name=M19 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 750 0 0 {name=l309 lab=shift}
C {lab_pin.sym} 120 720 0 0 {name=l310 lab=vin}
C {lab_pin.sym} 120 750 0 0 {name=l311 lab=vin}
C {lab_pin.sym} 120 780 0 0 {name=l312 lab=shift_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 750 0 0 {name=M20 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l313 lab=shift_b}
C {lab_pin.sym} 420 720 0 0 {name=l314 lab=vin}
C {lab_pin.sym} 420 750 0 0 {name=l315 lab=vin}
C {lab_pin.sym} 420 780 0 0 {name=l316 lab=shift}
T {weak long pull-ups so the pull-downs win at ss_cold} 0 980 0 0 0.2 0.2 {}
T {M16: 0.3/0.13, a slow fall of track_req, so that M18's channel empties into vss rather than onto shift} 0 1160 0 0 0.2 0.2 {}
T {trk drivers on vin, fed from shift_b so the sample edge rides the fast pull-down} 600 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 750 0 0 {name=M21 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 750 0 0 {name=l317 lab=shift_b}
C {lab_pin.sym} 720 720 0 0 {name=l318 lab=vin}
C {lab_pin.sym} 720 750 0 0 {name=l319 lab=vin}
C {lab_pin.sym} 720 780 0 0 {name=l320 lab=trk_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=M22 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 900 0 0 {name=l321 lab=shift_b}
C {lab_pin.sym} 720 870 0 0 {name=l322 lab=trk_1}
C {lab_pin.sym} 720 900 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 720 930 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 750 0 0 {name=M23 l=0.4u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l325 lab=trk_1}
C {lab_pin.sym} 1020 720 0 0 {name=l326 lab=vin}
C {lab_pin.sym} 1020 750 0 0 {name=l327 lab=vin}
C {lab_pin.sym} 1020 780 0 0 {name=l328 lab=trk}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=M24 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l329 lab=trk_1}
C {lab_pin.sym} 1020 870 0 0 {name=l330 lab=trk}
C {lab_pin.sym} 1020 900 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 1020 930 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 750 0 0 {name=M25 l=0.4u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l333 lab=trk}
C {lab_pin.sym} 1320 720 0 0 {name=l334 lab=vin}
C {lab_pin.sym} 1320 750 0 0 {name=l335 lab=vin}
C {lab_pin.sym} 1320 780 0 0 {name=l336 lab=trk_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 900 0 0 {name=M26 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 900 0 0 {name=l337 lab=trk}
C {lab_pin.sym} 1320 870 0 0 {name=l338 lab=trk_b}
C {lab_pin.sym} 1320 900 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 1320 930 0 0 {name=l340 lab=vss}
T {trk_b and trk each drive one side of the 4 pF gate and its dummy, about 100 fF} 1000 980 0 0 0.2 0.2 {}
T {E_k gate lines: rppd, about 5 kohm, against the 17 switches' gates slows their edges to} 1300 1060 0 0 0.2 0.2 {}
T {near 0.5 ns, so the pair's loop takes back the channel charge as E_k opens} 1300 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1150 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1120 0 0 {name=l401 lab=trk}
C {lab_pin.sym} 1500 1180 0 0 {name=l402 lab=eq}
C {sg13g2_pr/rppd.sym} 1700 1150 0 0 {name=R3 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1120 0 0 {name=l403 lab=trk_b}
C {lab_pin.sym} 1700 1180 0 0 {name=l404 lab=eq_b}
T {fast rise of eq: E_k closes as the track phase starts, while R2 alone sets the slow opening edge} 1500 1240 0 0 0.2 0.2 {}
T {gate on trk_1, which leads trk, so the bypass is off before trk falls} 1500 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1330 0 0 {name=M32 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1330 0 0 {name=l405 lab=trk_1}
C {lab_pin.sym} 1520 1300 0 0 {name=l406 lab=trk}
C {lab_pin.sym} 1520 1330 0 0 {name=l407 lab=vin}
C {lab_pin.sym} 1520 1360 0 0 {name=l408 lab=eq}
C {opin.sym} 1500 850 0 0 {name=p8 lab=eq}
C {opin.sym} 1500 900 0 0 {name=p9 lab=eq_b}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -250 0 0 {name=p10 lab=en}
C {opin.sym} 1500 -250 0 0 {name=p11 lab=clk_enc}
C {opin.sym} 1500 -300 0 0 {name=p2 lab=sae}
C {opin.sym} 1500 700 0 0 {name=p3 lab=trk}
C {opin.sym} 1500 800 0 0 {name=p4 lab=trk_b}
C {iopin.sym} -200 -500 0 0 {name=p5 lab=dvdd}
C {iopin.sym} -200 600 0 0 {name=p6 lab=vin}
C {iopin.sym} -200 1000 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -670 0 0 {name=l409 lab=nor_mid}
C {lab_pin.sym} 80 -700 0 0 {name=l410 lab=en_held_b}
C {lab_pin.sym} 120 -730 0 0 {name=l411 lab=dvdd}
C {lab_pin.sym} 120 -700 0 0 {name=l412 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -700 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -730 0 0 {name=l413 lab=clk_b}
C {lab_pin.sym} 230 -700 0 0 {name=l414 lab=en_held_b}
C {lab_pin.sym} 270 -670 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 270 -700 0 0 {name=l416 lab=vss}
T {M33: 0.5/0.13, holds clk_b low while the held enable is low} 210 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 0 {name=l417 lab=en_b}
C {lab_pin.sym} 380 -700 0 0 {name=l418 lab=en}
C {lab_pin.sym} 420 -730 0 0 {name=l419 lab=dvdd}
C {lab_pin.sym} 420 -700 0 0 {name=l420 lab=dvdd}
T {M34, M35: 1/0.13 over 0.5/0.13, en_b for the wait latch and en_enc, so en low clears en_enc at once} 360 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -700 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -730 0 0 {name=l421 lab=en_b}
C {lab_pin.sym} 530 -700 0 0 {name=l422 lab=en}
C {lab_pin.sym} 570 -670 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 570 -700 0 0 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -670 0 0 {name=l425 lab=clk_enc}
C {lab_pin.sym} 680 -700 0 0 {name=l426 lab=clk_b}
C {lab_pin.sym} 720 -730 0 0 {name=l427 lab=dvdd}
C {lab_pin.sym} 720 -700 0 0 {name=l428 lab=dvdd}
T {M36, M37: the encoder's gated clock, high while en is low, so no flop toggles} 660 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -700 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -730 0 0 {name=l429 lab=clk_enc}
C {lab_pin.sym} 830 -700 0 0 {name=l430 lab=clk_b}
C {lab_pin.sym} 870 -670 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 870 -700 0 0 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=M38 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 980 -700 0 0 {name=l434 lab=nor_mid}
C {lab_pin.sym} 1020 -670 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 1020 -700 0 0 {name=l436 lab=vss}
T {M38: 2/2 gate capacitor on nor_mid, which absorbs M31's channel charge when en falls with clk high} 960 -640 0 0 0.2 0.2 {}
T {gating latch: en reaches the NOR only while clk is high, so the first and last gated phases are whole} 0 -1220 0 0 0.2 0.2 {}
T {M39, M40, M66, M67: NAND of clk and en, 1/0.13 each, the latches' inverted clock; it stands high while en is low, so a running clk draws nothing from dvdd in power-down} 0 -1200 0 0 0.2 0.2 {}
T {M41, M42: 0.5/0.13 pass gate, its NMOS on clk itself, so it shuts as the NOR opens} 0 -1180 0 0 0.2 0.2 {}
T {M43, M44: 2/0.13 over 1/0.13, drive M31 and M33, and switch fast when en moves just before a clk fall} 600 -1200 0 0 0.2 0.2 {}
T {M45, M46, M64, M65: 1/0.13 and 0.5/0.13 stacks, feedback on while clk is low (its pull-down also while en is low), so the pass gate writes with no fight and a level caught mid-edge at the clk fall resolves within tens of ps} 600 -1180 0 0 0.2 0.2 {}
T {wait latch: en seen while clk is low, cleared at once by en low} 0 -1520 0 0 0.2 0.2 {}
T {M47, M48: 0.5/0.13 pass gate from en_b; M49: 0.5/0.13 clear, holds the latch off while en is low} 0 -1500 0 0 0.2 0.2 {}
T {M50, M51: 1/0.13 over 0.5/0.13, drive the ready latch's pass gate; M52, M53: 0.3/2 keeper} 0 -1480 0 0 0.2 0.2 {}
T {ready latch: en_enc is released only on a clk rise, half a cycle before the first gated capture} 0 -1820 0 0 0.2 0.2 {}
T {M54, M55: 0.5/0.13 pass gate; M56, M57: 2/0.13 over 1/0.13, for the keeper and the NOR; M58, M59: 0.3/2 keeper} 0 -1800 0 0 0.2 0.2 {}
T {en_enc: NOR of en_b and en_ready_b, so en low clears the encoder at once} 0 -2120 0 0 0.2 0.2 {}
T {M60, M62: 2/0.13 in series, M61, M63: 1/0.13, for the encoder's clear input and its wire} 0 -2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1100 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -1100 0 0 {name=l501 lab=clk}
C {lab_pin.sym} 120 -1130 0 0 {name=l502 lab=dvdd}
C {lab_pin.sym} 120 -1100 0 0 {name=l503 lab=dvdd}
C {lab_pin.sym} 120 -1070 0 0 {name=l504 lab=latch_clk_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -1100 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 -1100 0 0 {name=l505 lab=clk}
C {lab_pin.sym} 270 -1130 0 0 {name=l506 lab=latch_clk_b}
C {lab_pin.sym} 270 -1100 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 270 -1070 0 0 {name=l508 lab=latch_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1100 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -1100 0 0 {name=l509 lab=clk}
C {lab_pin.sym} 420 -1130 0 0 {name=l510 lab=en_held}
C {lab_pin.sym} 420 -1100 0 0 {name=l511 lab=vss}
C {lab_pin.sym} 420 -1070 0 0 {name=l512 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -1100 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 -1100 0 0 {name=l513 lab=latch_clk_b}
C {lab_pin.sym} 570 -1130 0 0 {name=l514 lab=en}
C {lab_pin.sym} 570 -1100 0 0 {name=l515 lab=dvdd}
C {lab_pin.sym} 570 -1070 0 0 {name=l516 lab=en_held}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1100 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -1100 0 0 {name=l517 lab=en_held}
C {lab_pin.sym} 720 -1130 0 0 {name=l518 lab=dvdd}
C {lab_pin.sym} 720 -1100 0 0 {name=l519 lab=dvdd}
C {lab_pin.sym} 720 -1070 0 0 {name=l520 lab=en_held_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -1100 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -1100 0 0 {name=l521 lab=en_held}
C {lab_pin.sym} 870 -1130 0 0 {name=l522 lab=en_held_b}
C {lab_pin.sym} 870 -1100 0 0 {name=l523 lab=vss}
C {lab_pin.sym} 870 -1070 0 0 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1100 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -1100 0 0 {name=l525 lab=en_held_b}
C {lab_pin.sym} 1020 -1130 0 0 {name=l526 lab=dvdd}
C {lab_pin.sym} 1020 -1100 0 0 {name=l527 lab=dvdd}
C {lab_pin.sym} 1020 -1070 0 0 {name=l528 lab=held_up}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -1100 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 -1100 0 0 {name=l529 lab=en_held_b}
C {lab_pin.sym} 1170 -1130 0 0 {name=l530 lab=held_down}
C {lab_pin.sym} 1170 -1100 0 0 {name=l531 lab=vss}
C {lab_pin.sym} 1170 -1070 0 0 {name=l532 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1400 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -1400 0 0 {name=l533 lab=latch_clk_b}
C {lab_pin.sym} 120 -1430 0 0 {name=l534 lab=en_wait_b}
C {lab_pin.sym} 120 -1400 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 120 -1370 0 0 {name=l536 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -1400 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -1400 0 0 {name=l537 lab=clk}
C {lab_pin.sym} 270 -1430 0 0 {name=l538 lab=en_b}
C {lab_pin.sym} 270 -1400 0 0 {name=l539 lab=dvdd}
C {lab_pin.sym} 270 -1370 0 0 {name=l540 lab=en_wait_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1400 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -1400 0 0 {name=l541 lab=en}
C {lab_pin.sym} 420 -1430 0 0 {name=l542 lab=dvdd}
C {lab_pin.sym} 420 -1400 0 0 {name=l543 lab=dvdd}
C {lab_pin.sym} 420 -1370 0 0 {name=l544 lab=en_wait_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -1400 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 -1400 0 0 {name=l545 lab=en_wait_b}
C {lab_pin.sym} 570 -1430 0 0 {name=l546 lab=dvdd}
C {lab_pin.sym} 570 -1400 0 0 {name=l547 lab=dvdd}
C {lab_pin.sym} 570 -1370 0 0 {name=l548 lab=en_wait}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1400 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -1400 0 0 {name=l549 lab=en_wait_b}
C {lab_pin.sym} 720 -1430 0 0 {name=l550 lab=en_wait}
C {lab_pin.sym} 720 -1400 0 0 {name=l551 lab=vss}
C {lab_pin.sym} 720 -1370 0 0 {name=l552 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -1400 0 0 {name=M52 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 -1400 0 0 {name=l553 lab=en_wait}
C {lab_pin.sym} 870 -1430 0 0 {name=l554 lab=dvdd}
C {lab_pin.sym} 870 -1400 0 0 {name=l555 lab=dvdd}
C {lab_pin.sym} 870 -1370 0 0 {name=l556 lab=en_wait_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1400 0 0 {name=M53 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -1400 0 0 {name=l557 lab=en_wait}
C {lab_pin.sym} 1020 -1430 0 0 {name=l558 lab=en_wait_b}
C {lab_pin.sym} 1020 -1400 0 0 {name=l559 lab=vss}
C {lab_pin.sym} 1020 -1370 0 0 {name=l560 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1700 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -1700 0 0 {name=l561 lab=clk}
C {lab_pin.sym} 120 -1730 0 0 {name=l562 lab=en_ready}
C {lab_pin.sym} 120 -1700 0 0 {name=l563 lab=vss}
C {lab_pin.sym} 120 -1670 0 0 {name=l564 lab=en_wait}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -1700 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -1700 0 0 {name=l565 lab=latch_clk_b}
C {lab_pin.sym} 270 -1730 0 0 {name=l566 lab=en_wait}
C {lab_pin.sym} 270 -1700 0 0 {name=l567 lab=dvdd}
C {lab_pin.sym} 270 -1670 0 0 {name=l568 lab=en_ready}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1700 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -1700 0 0 {name=l569 lab=en_ready}
C {lab_pin.sym} 420 -1730 0 0 {name=l570 lab=dvdd}
C {lab_pin.sym} 420 -1700 0 0 {name=l571 lab=dvdd}
C {lab_pin.sym} 420 -1670 0 0 {name=l572 lab=en_ready_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -1700 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -1700 0 0 {name=l573 lab=en_ready}
C {lab_pin.sym} 570 -1730 0 0 {name=l574 lab=en_ready_b}
C {lab_pin.sym} 570 -1700 0 0 {name=l575 lab=vss}
C {lab_pin.sym} 570 -1670 0 0 {name=l576 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1700 0 0 {name=M58 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -1700 0 0 {name=l577 lab=en_ready_b}
C {lab_pin.sym} 720 -1730 0 0 {name=l578 lab=dvdd}
C {lab_pin.sym} 720 -1700 0 0 {name=l579 lab=dvdd}
C {lab_pin.sym} 720 -1670 0 0 {name=l580 lab=en_ready}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -1700 0 0 {name=M59 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -1700 0 0 {name=l581 lab=en_ready_b}
C {lab_pin.sym} 870 -1730 0 0 {name=l582 lab=en_ready}
C {lab_pin.sym} 870 -1700 0 0 {name=l583 lab=vss}
C {lab_pin.sym} 870 -1670 0 0 {name=l584 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -2000 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -2000 0 0 {name=l585 lab=en_b}
C {lab_pin.sym} 120 -2030 0 0 {name=l586 lab=dvdd}
C {lab_pin.sym} 120 -2000 0 0 {name=l587 lab=dvdd}
C {lab_pin.sym} 120 -1970 0 0 {name=l588 lab=enc_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -2000 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -2000 0 0 {name=l589 lab=en_ready_b}
C {lab_pin.sym} 270 -2030 0 0 {name=l590 lab=enc_mid}
C {lab_pin.sym} 270 -2000 0 0 {name=l591 lab=dvdd}
C {lab_pin.sym} 270 -1970 0 0 {name=l592 lab=en_enc}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -2000 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -2000 0 0 {name=l593 lab=en_b}
C {lab_pin.sym} 420 -2030 0 0 {name=l594 lab=en_enc}
C {lab_pin.sym} 420 -2000 0 0 {name=l595 lab=vss}
C {lab_pin.sym} 420 -1970 0 0 {name=l596 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -2000 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -2000 0 0 {name=l597 lab=en_ready_b}
C {lab_pin.sym} 570 -2030 0 0 {name=l598 lab=en_enc}
C {lab_pin.sym} 570 -2000 0 0 {name=l599 lab=vss}
C {lab_pin.sym} 570 -1970 0 0 {name=l600 lab=vss}
C {opin.sym} 1500 -200 0 0 {name=p12 lab=en_enc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1100 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -1100 0 0 {name=l701 lab=clk}
C {lab_pin.sym} 1320 -1130 0 0 {name=l702 lab=held_up}
C {lab_pin.sym} 1320 -1100 0 0 {name=l703 lab=dvdd}
C {lab_pin.sym} 1320 -1070 0 0 {name=l704 lab=en_held}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -1100 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 -1100 0 0 {name=l705 lab=latch_clk_b}
C {lab_pin.sym} 1470 -1130 0 0 {name=l706 lab=en_held}
C {lab_pin.sym} 1470 -1100 0 0 {name=l707 lab=vss}
C {lab_pin.sym} 1470 -1070 0 0 {name=l708 lab=held_down}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1100 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -1100 0 0 {name=l721 lab=en}
C {lab_pin.sym} 1620 -1130 0 0 {name=l722 lab=dvdd}
C {lab_pin.sym} 1620 -1100 0 0 {name=l723 lab=dvdd}
C {lab_pin.sym} 1620 -1070 0 0 {name=l724 lab=latch_clk_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -1100 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 -1100 0 0 {name=l725 lab=en}
C {lab_pin.sym} 1770 -1130 0 0 {name=l726 lab=latch_mid}
C {lab_pin.sym} 1770 -1100 0 0 {name=l727 lab=vss}
C {lab_pin.sym} 1770 -1070 0 0 {name=l728 lab=vss}
