fogtiq wake-up from en and en-low pulses
* ----------------------------------------------------------------
* wake_up.sp
* Rail settling from en, and its peak after en-low pulses
* ----------------------------------------------------------------

.include ../build/spice/fogtiq_ldo.spice
.include ../build/spice/fogtiq_clk.spice
.include ../build/spice/fogtiq_th.spice
.include ../build/spice/fogtiq_tiq.spice

* The rail settles for 4 us with the clock idle, so a 1 ns ceiling keeps
* the run short; it serves the clocked part too, as in the clock-start bench.
.option reltol=1e-3 klu

.param wake    = 1u
.param clocked = 5u
.param short   = 5.1u
.param long    = 6.8u
.param finish  = 8.6u
.csparam finish = {finish}

* ---------------------------------------------------------------- supplies and reference
vvin    vin      0      {vdd}
vdvdd   dvdd     0      {dvdd}
vvss    vss      0      0
vvref   refsrc   0      0.600
rref    refsrc   vref   1k

* ---------------------------------------------------------------- enable, clock and input
* The operating point takes en at its DC value, high, for the rail's regulated
* value; the transient starts from power-down.
* en rises from power-down with clk idle high (tracking). The clock then
* runs, and en drops for 20 ns and later for 200 ns, each followed by a whole
* soft start at ss_cold. ain changes every sample.
ven     ensrc    0      dc {dvdd} pwl(0 0 {wake} 0 {wake + 100p} {dvdd}
+                           {short} {dvdd} {short + 100p} 0 {short + 20n} 0 {short + 20.1n} {dvdd}
+                           {long} {dvdd} {long + 100p} 0 {long + 200n} 0 {long + 200.1n} {dvdd})
ren     ensrc    en     50
vclk    clksrc   0      pulse({dvdd} 0 {clocked} 100p 100p 4.9n 10n)
rclk    clksrc   clk    50
vain    ainsrc   0      pulse(0.35 0.85 {clocked + 3n} 100p 100p 9.9n 20n)
rain    ainsrc   ain    50

* ---------------------------------------------------------------- front end without the SAFF bank
xldo    vin  vref  vreg  eq_b  en  dvdd  fb  fb  vss  fogtiq_ldo
xclk    clk  en  sae  trk  trk_b  eq  eq_b  clk_enc  en_enc  dvdd  vin  vss  fogtiq_clk
xth     ain  hold  trk  trk_b  vin  vss  fogtiq_th
xarray  hold eq eq_b vreg vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+       g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq

.control
set num_threads=1
save vreg en
op
let regulated_v = v(vreg)
echo "regulated_v = $&regulated_v"
tran 50p $&finish 0 1n
wrdata wake_record.txt v(vreg) v(en)
.endc

.end
