* clock generator pulses around en edges
* ----------------------------------------------------------------
* en_phase.sp
* Clock generator pulses with en edges at eight phases
* ----------------------------------------------------------------

.include spice/fogtiq.spice

* The figure counts pulses, which trapezoidal integration leaves unchanged
* at every corner while it takes about a fifth less CPU than gear.
.option method=trap

.param period = 10n
.param first  = 10.05n
.func  at(cycle, phase) {first + cycle * period + phase * 1n}

* ---------------------------------------------------------------- supplies
vvin  vin  0 {vdd}
vdvdd dvdd 0 {dvdd}
vreg  vreg 0 1.2
vss   vss  0 0

* ---------------------------------------------------------------- clock and input
* clk falls through half dvdd at first + k * period and rises half a period later.
vclk  clk_src 0 pulse({dvdd} 0 10n 100p 100p 4.9n 10n)
rclk  clk_src clk 50
vain  ain_src 0 0.6
rain  ain_src ain 50

* ---------------------------------------------------------------- en edges
* Phases in ns after the clk fall: 80 ps either side of each clk edge, mid
* hold, inside the sae delay, inside the sae pulse and mid track. Cycles 0 to
* 2 run steady. en then falls at each phase in turn and rises in the next
* cycle at the phase four on, so each phase has one edge of each direction,
* with en low for 4.8 to 15.2 ns and high again for 5.0 to 16.1 ns.
ven   en_src 0 pwl(0 {dvdd}
+ {at(3, -0.08) - 50p} {dvdd} {at(3, -0.08) + 50p} 0 {at(4, 5.08) - 50p} 0 {at(4, 5.08) + 50p} {dvdd}
+ {at(5, 0.08) - 50p} {dvdd} {at(5, 0.08) + 50p} 0 {at(6, 5.25) - 50p} 0 {at(6, 5.25) + 50p} {dvdd}
+ {at(7, 2.5) - 50p} {dvdd} {at(7, 2.5) + 50p} 0 {at(8, 6.2) - 50p} 0 {at(8, 6.2) + 50p} {dvdd}
+ {at(9, 4.92) - 50p} {dvdd} {at(9, 4.92) + 50p} 0 {at(10, 8) - 50p} 0 {at(10, 8) + 50p} {dvdd}
+ {at(11, 5.08) - 50p} {dvdd} {at(11, 5.08) + 50p} 0 {at(12, -0.08) - 50p} 0 {at(12, -0.08) + 50p} {dvdd}
+ {at(13, 5.25) - 50p} {dvdd} {at(13, 5.25) + 50p} 0 {at(14, 0.08) - 50p} 0 {at(14, 0.08) + 50p} {dvdd}
+ {at(15, 6.2) - 50p} {dvdd} {at(15, 6.2) + 50p} 0 {at(16, 2.5) - 50p} 0 {at(16, 2.5) + 50p} {dvdd}
+ {at(17, 8) - 50p} {dvdd} {at(17, 8) + 50p} 0 {at(18, 4.92) - 50p} 0 {at(18, 4.92) + 50p} {dvdd})
ren   en_src en 50

* ngspice reads eq in an expression as its operator, so the line is probed
* through a 0 V source.
veq   eq eq_line 0

* ---------------------------------------------------------------- clock generator and its loads
xclk   clk en sae trk trk_b eq eq_b clk_enc en_enc dvdd vin vss fogtiq_clk
xth    ain hold trk trk_b vin vss fogtiq_th
xarray hold eq eq_b vreg vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq
xsaff  sae q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 dvdd vss fogtiq_saff

.control
set num_threads=1
save sae trk eq_line clk_enc en en_enc dvdd vin
tran 20p 220n 0 50p
wrdata en_phase_record.txt v(sae) v(trk) v(eq_line) v(clk_enc) v(en) v(en_enc) v(dvdd) v(vin)
.endc
.end
