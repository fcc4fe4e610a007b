fogtiq_th settling, pedestal and step error
* ----------------------------------------------------------------
* th.sp
* Track-and-hold settling, pedestal and step error
* ----------------------------------------------------------------

.include ../build/spice/fogtiq_th.spice
.include ../build/spice/fogtiq_tiq.spice

* ---------------------------------------------------------------- supplies
vvin    vin     0    {vdd}
vvss    vss     0    0

* ---------------------------------------------------------------- input
* Three samples at each level. The level changes 5.5 ns after a sample,
* after the quantizers have been read and before track begins.
vain    asrc    0    pwl(0      0.30
+                       35.5n  0.30   35.6n  0.60
+                       65.5n  0.60   65.6n  0.90
+                       95.5n  0.90   95.6n  0.42
+                       125.5n 0.42   125.6n 0.78
+                       155.5n 0.78   155.6n 0.42)
rain    asrc    ain  50

* ---------------------------------------------------------------- clock drivers
* trk falls at 10 ns per sample and rises 6.2 ns later, a 3.8 ns track window.
vtrk    tsrc    0    pulse({vdd} 0     9.95n 100p 100p 6.1n 10n)
rtrk    tsrc    trk  200
vtrkb   tbsrc   0    pulse(0     {vdd} 9.95n 100p 100p 6.1n 10n)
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
save v(hold) v(ain) v(vin) i(vtrk) i(vtrkb)
tran 10p 186n 0 10p

* held values 5 ns after each sample
meas tran h3  find v(hold) at=35n
meas tran a3  find v(ain)  at=35n
meas tran h6  find v(hold) at=65n
meas tran a6  find v(ain)  at=65n
meas tran h9  find v(hold) at=95n
meas tran a9  find v(ain)  at=95n
meas tran h13 find v(hold) at=135n
meas tran h15 find v(hold) at=155n
meas tran h16 find v(hold) at=165n
meas tran h18 find v(hold) at=185n

* tracking time constant, e^-1 to e^-2 of the 0.36 V step
meas tran tu1 when v(hold)=0.6476 rise=1 td=126n
meas tran tu2 when v(hold)=0.7313 rise=1 td=126n
meas tran td1 when v(hold)=0.5524 fall=1 td=156n
meas tran td2 when v(hold)=0.4687 fall=1 td=156n

* driver charge on one rising edge
meas tran vsup  find v(vin) at=1n
meas tran qtrk  integ i(vtrk)  from=16.0n to=17.5n
meas tran qtrkb integ i(vtrkb) from=9.8n  to=11.3n

* ---------------------------------------------------------------- figures
let ped030 = 1e3*(h3 - a3)
let ped060 = 1e3*(h6 - a6)
let ped090 = 1e3*(h9 - a9)
let pedmax = max(max(ped030, ped060), ped090)
let pedmin = min(min(ped030, ped060), ped090)
let span   = pedmax - pedmin
let errup  = abs(1e3*(h13 - h15))
let errdn  = abs(1e3*(h16 - h18))
let steperr = max(errup, errdn)
let tau    = 1e9*max(tu2 - tu1, td2 - td1)
let qt     = -1e15*qtrk
let qtb    = -1e15*qtrkb
let ct     = qt/vsup
let ctb    = qtb/vsup
echo "tau_ns = $&tau"
echo "pedestal_030_mv = $&ped030"
echo "pedestal_060_mv = $&ped060"
echo "pedestal_090_mv = $&ped090"
echo "pedestal_span_mv = $&span"
echo "step_error_mv = $&steperr"
echo "trk_charge_fc = $&qt"
echo "trk_b_charge_fc = $&qtb"
echo "trk_cap_ff = $&ct"
echo "trk_b_cap_ff = $&ctb"
.endc

.end
