fogtiq_th pedestal against VIN
* ----------------------------------------------------------------
* th_vin.sp
* Track-and-hold pedestal at VIN 2.5 and 3.45 V
* ----------------------------------------------------------------

.include ../build/spice/fogtiq_th.spice
.include ../build/spice/fogtiq_tiq.spice

* The gate drivers and the PMOS bulk follow vbat, which the loop below sets
* to both ends of the battery range at the corner's process and temperature.
.param vbat = {vdd}

* ---------------------------------------------------------------- supplies
vvin    vin     0    {vbat}
vvss    vss     0    0

* ---------------------------------------------------------------- input
vain    asrc    0    pwl(0      0.30
+                       35.5n  0.30   35.6n  0.60
+                       65.5n  0.60   65.6n  0.90)
rain    asrc    ain  50

* ---------------------------------------------------------------- clock drivers
vtrk    tsrc    0    pulse({vbat} 0      9.95n 100p 100p 6.1n 10n)
rtrk    tsrc    trk  200
vtrkb   tbsrc   0    pulse(0      {vbat} 9.95n 100p 100p 6.1n 10n)
rtrkb   tbsrc   trk_b 200

* ---------------------------------------------------------------- device under test
xdut    ain hold trk trk_b vin vss fogtiq_th

* ---------------------------------------------------------------- array load
vvreg   vreg    0    1.2
* E_k gates through the clock generator's rppd resistors, as in the macro
xreq    trk     eq    vss rppd w=0.5e-6 l=10e-6 m=1 b=0
xreqb   trk_b   eq_b  vss rppd w=0.5e-6 l=10e-6 m=1 b=0
xtiq    hold eq eq_b vreg vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+       g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq

.control
set num_threads=1
save v(hold) v(ain)

* ---------------------------------------------------------------- low VIN
alterparam vbat = 2.5
reset
tran 10p 96n 0 10p
meas tran h3  find v(hold) at=35n
meas tran a3  find v(ain)  at=35n
meas tran h6  find v(hold) at=65n
meas tran a6  find v(ain)  at=65n
meas tran h9  find v(hold) at=95n
meas tran a9  find v(ain)  at=95n
let lo030 = 1e3*(h3 - a3)
let lo060 = 1e3*(h6 - a6)
let lo090 = 1e3*(h9 - a9)
set lo030 = $&lo030
set lo060 = $&lo060
set lo090 = $&lo090

* ---------------------------------------------------------------- high VIN
alterparam vbat = 3.45
reset
tran 10p 96n 0 10p
meas tran h3  find v(hold) at=35n
meas tran a3  find v(ain)  at=35n
meas tran h6  find v(hold) at=65n
meas tran a6  find v(ain)  at=65n
meas tran h9  find v(hold) at=95n
meas tran a9  find v(ain)  at=95n
let hi030 = 1e3*(h3 - a3)
let hi060 = 1e3*(h6 - a6)
let hi090 = 1e3*(h9 - a9)

* ---------------------------------------------------------------- figures
let d030 = abs(hi030 - $lo030)
let d060 = abs(hi060 - $lo060)
let d090 = abs(hi090 - $lo090)
let worst = max(max(d030, d060), d090)
echo "pedestal_vin_060_mv = $&d060"
echo "pedestal_vin_mv = $&worst"
echo "pedestal_lo_060_mv = $lo060"
echo "pedestal_hi_060_mv = $&hi060"
.endc

.end
