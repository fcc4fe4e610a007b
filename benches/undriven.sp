* front end with dvdd off and en undriven
* ----------------------------------------------------------------
* undriven.sp
* VIN draw and rail with dvdd off and en floating
* ----------------------------------------------------------------

.include spice/fogtiq.spice

* Nothing switches, so the step may grow to 10 ns.
.option reltol=1e-3 klu

* ---------------------------------------------------------------- supplies and reference
vvin   vin      0 {vdd}
vdvdd  dvdd     0 0
vref   vref_src 0 0.600
rref   vref_src vref 1k

* ---------------------------------------------------------------- host without dvdd
* The host's en driver is unpowered, so only a leak of 1 MOhm from mid-rail
* holds en. clk is dead, and ain stays at mid-scale.
ven    en_src   0 0.6
ren    en_src   en 1meg
vclk   clk      0 0
vain   ain_src  0 0.6
rain   ain_src  ain 50

* ---------------------------------------------------------------- front end
xfront ain clk en t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 clk_enc en_enc vref vin dvdd vss fogtiq_front
vvss   vss 0 0

* ---------------------------------------------------------------- figures
* A failed operating point becomes a transient one, so the draw and the rail
* are read from a transient, over its second half, once the soft start of a
* regulator that wrongly starts would have ended.
.control
set num_threads=1
save i(vvin) xfront.vreg en
tran 10n 20u 0 10n
meas tran vin_mean avg i(vvin) from=10u to=20u
meas tran vreg_max max v(xfront.vreg) from=10u to=20u
meas tran en_max max v(en) from=10u to=20u
let vin_ua = -vin_mean*1e6
echo "vin_ua = $&vin_ua"
let vreg_v = vreg_max
echo "vreg_v = $&vreg_v"
let en_level_v = en_max
echo "en_level_v = $&en_level_v"
.endc
.end
