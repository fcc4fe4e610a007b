* whole-circuit steps at 100 MS/s
* ----------------------------------------------------------------
* steps.sp
* Whole-circuit code steps against held levels
* ----------------------------------------------------------------

.include spice/fogtiq.spice

* A long clocked run: KLU and a looser reltol keep it within its CPU budget.
.option reltol=1e-3 klu

.param period = 10n
.param start  = 20n
.param finish = {start + 105 * period}
.csparam finish = {finish}

* ---------------------------------------------------------------- supplies and reference
vvin   vin      0 {vdd}
vdvdd  dvdd     0 {dvdd}
vref   vref_src 0 0.600
rref   vref_src vref 1k

* ---------------------------------------------------------------- clock and reset
vclk   clk_src 0 pulse({dvdd} 0 {start - 50p} 100p 100p {period / 2 - 100p} {period})
rclk   clk_src clk 50
vrst   rst_src 0 pwl(0 0 {start / 2} 0 {start / 2 + 100p} {dvdd})
rrst   rst_src rst_n 50

* ---------------------------------------------------------------- levels
* Level n is the centre of code n. The values below are the typical corner's;
* benches/steps.py replaces them with the centres between the corner's own DC
* transitions before it runs the deck. idx is the level of each sample, in sample units
* (sample i at start + i * period). Sixteen full-scale steps bring the
* regulator from its operating point to its clocked steady state and are not
* scored. Then come full-scale steps closing in on mid-scale, one-LSB steps
* about mid-scale, the same in reverse, and every level held for three samples. The level moves 0.3 period after a sample so
* that the next one tracks it, with a 0.01 period edge.
.param level00 = 0.420
.param level01 = 0.444
.param level02 = 0.468
.param level03 = 0.492
.param level04 = 0.516
.param level05 = 0.540
.param level06 = 0.564
.param level07 = 0.588
.param level08 = 0.612
.param level09 = 0.636
.param level10 = 0.660
.param level11 = 0.684
.param level12 = 0.708
.param level13 = 0.732
.param level14 = 0.756
.param level15 = 0.780
bidx   idx      0 v = pwl((time - {start}) / {period},
+ 0,0, 0.3,0, 0.31,15, 1.3,15, 1.31,0, 2.3,0, 2.31,15, 3.3,15, 3.31,0, 4.3,0, 4.31,15, 5.3,15,
+ 5.31,0, 6.3,0, 6.31,15, 7.3,15, 7.31,0, 8.3,0, 8.31,15, 9.3,15, 9.31,0, 10.3,0, 10.31,15,
+ 11.3,15, 11.31,0, 12.3,0, 12.31,15, 13.3,15, 13.31,0, 14.3,0, 14.31,15, 15.3,15, 15.31,0,
+ 16.3,0, 16.31,15, 17.3,15, 17.31,1, 18.3,1, 18.31,14, 19.3,14, 19.31,2, 20.3,2, 20.31,13,
+ 21.3,13, 21.31,3, 22.3,3, 22.31,12, 23.3,12, 23.31,4, 24.3,4, 24.31,11, 25.3,11, 25.31,5,
+ 26.3,5, 26.31,10, 27.3,10, 27.31,6, 28.3,6, 28.31,9, 29.3,9, 29.31,7, 30.3,7, 30.31,8, 31.3,8,
+ 31.31,7, 32.3,7, 32.31,8, 33.3,8, 33.31,7, 34.3,7, 34.31,8, 35.3,8, 35.31,7, 36.3,7, 36.31,15,
+ 37.3,15, 37.31,0, 38.3,0, 38.31,14, 39.3,14, 39.31,1, 40.3,1, 40.31,13, 41.3,13, 41.31,2,
+ 42.3,2, 42.31,12, 43.3,12, 43.31,3, 44.3,3, 44.31,11, 45.3,11, 45.31,4, 46.3,4, 46.31,10,
+ 47.3,10, 47.31,5, 48.3,5, 48.31,9, 49.3,9, 49.31,6, 50.3,6, 50.31,8, 51.3,8, 51.31,7, 52.3,7,
+ 52.31,8, 53.3,8, 53.31,7, 54.3,7, 54.31,8, 55.3,8, 55.31,0, 58.3,0, 58.31,1, 61.3,1, 61.31,2,
+ 64.3,2, 64.31,3, 67.3,3, 67.31,4, 70.3,4, 70.31,5, 73.3,5, 73.31,6, 76.3,6, 76.31,7, 79.3,7,
+ 79.31,8, 82.3,8, 82.31,9, 85.3,9, 85.31,10, 88.3,10, 88.31,11, 91.3,11, 91.31,12, 94.3,12,
+ 94.31,13, 97.3,13, 97.31,14, 100.3,14, 100.31,15, 109,15)
bain   ain_src  0 v =
+   {level00} * max(0, 1 - abs(v(idx) - 0)) +
+   {level01} * max(0, 1 - abs(v(idx) - 1)) +
+   {level02} * max(0, 1 - abs(v(idx) - 2)) +
+   {level03} * max(0, 1 - abs(v(idx) - 3)) +
+   {level04} * max(0, 1 - abs(v(idx) - 4)) +
+   {level05} * max(0, 1 - abs(v(idx) - 5)) +
+   {level06} * max(0, 1 - abs(v(idx) - 6)) +
+   {level07} * max(0, 1 - abs(v(idx) - 7)) +
+   {level08} * max(0, 1 - abs(v(idx) - 8)) +
+   {level09} * max(0, 1 - abs(v(idx) - 9)) +
+   {level10} * max(0, 1 - abs(v(idx) - 10)) +
+   {level11} * max(0, 1 - abs(v(idx) - 11)) +
+   {level12} * max(0, 1 - abs(v(idx) - 12)) +
+   {level13} * max(0, 1 - abs(v(idx) - 13)) +
+   {level14} * max(0, 1 - abs(v(idx) - 14)) +
+   {level15} * max(0, 1 - abs(v(idx) - 15))
rain   ain_src  ain 50

* ---------------------------------------------------------------- front end and encoder load
* The encoder's RTL is replayed on the recorded t lines after the run, since a
* co-simulated instance alone costs about 40% of the run's CPU.
ven    en 0 {dvdd}
xfront ain clk en t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 clk_enc en_enc vref vin dvdd vss fogtiq_front
xload  t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 clk_enc en_enc vss fogtiq_encoder_load
vvss   vss 0 0

.control
set num_threads=1

* ---------------------------------------------------------------- steps
save en_enc rst_n clk_enc t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 idx
tran 50p $&finish 0 200p
wrdata steps_record.txt v(en_enc) v(rst_n) v(clk_enc) v(t15) v(t14) v(t13) v(t12) v(t11) v(t10) v(t09) v(t08) v(t07) v(t06) v(t05) v(t04) v(t03) v(t02) v(t01) v(idx)
.endc
.end
