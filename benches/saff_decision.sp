fogtiq_saff decision time at the least pair difference
* ----------------------------------------------------------------
* saff_decision.sp
* Bank decision time at the array's least pair difference
* ----------------------------------------------------------------

.include ../build/spice/fogtiq_saff.spice

* ---------------------------------------------------------------- supplies
vdvdd   dvdd    0    {dvdd}

* ---------------------------------------------------------------- sae
* sae rises at 5 ns of each 10 ns cycle, four cycles.
vsae    saesrc  0    pulse(0 {dvdd} 4.95n 100p 100p 4.9n 10n)
rsae    saesrc  sae  100

* ---------------------------------------------------------------- quantizer outputs
* An input 0.5 mV from a transition gives g - q of at least 313 mV at sae.
* That is the least of a DC sweep in 0.1 mV steps of the extracted array at
* the three corners, on an ideal 1.2 V rail and driven as in the array's DC
* transfer bench. It falls at slot 01 at ff_hot, 0.5 mV below its transition
* (g 325 mV, q 639 mV). Here q is held at 0.62 V and g 310 mV above or below
* it, so the low case also sits at the lower, slower common level.
* Each input sits behind 50 kohm and 10 fF, like a quantizer or gain inverter
* output. Levels move at 11, 21 and 31 ns while sae is low, and every latch
* flips in cycles 1 to 3, neighbours in opposite directions.
vg01  g01s  0  pwl(0 0.930  11n 0.930  11.1n 0.310  21n 0.310  21.1n 0.930  31n 0.930  31.1n 0.310)
rg01  g01s  g01  50k
cg01  g01   0    10f
vq01  q01s  0  0.620
rq01  q01s  q01  50k
cq01  q01   0    10f
vg02  g02s  0  pwl(0 0.310  11n 0.310  11.1n 0.930  21n 0.930  21.1n 0.310  31n 0.310  31.1n 0.930)
rg02  g02s  g02  50k
cg02  g02   0    10f
vq02  q02s  0  0.620
rq02  q02s  q02  50k
cq02  q02   0    10f
vg03  g03s  0  pwl(0 0.930  11n 0.930  11.1n 0.310  21n 0.310  21.1n 0.930  31n 0.930  31.1n 0.310)
rg03  g03s  g03  50k
cg03  g03   0    10f
vq03  q03s  0  0.620
rq03  q03s  q03  50k
cq03  q03   0    10f
vg04  g04s  0  pwl(0 0.310  11n 0.310  11.1n 0.930  21n 0.930  21.1n 0.310  31n 0.310  31.1n 0.930)
rg04  g04s  g04  50k
cg04  g04   0    10f
vq04  q04s  0  0.620
rq04  q04s  q04  50k
cq04  q04   0    10f
vg05  g05s  0  pwl(0 0.930  11n 0.930  11.1n 0.310  21n 0.310  21.1n 0.930  31n 0.930  31.1n 0.310)
rg05  g05s  g05  50k
cg05  g05   0    10f
vq05  q05s  0  0.620
rq05  q05s  q05  50k
cq05  q05   0    10f
vg06  g06s  0  pwl(0 0.310  11n 0.310  11.1n 0.930  21n 0.930  21.1n 0.310  31n 0.310  31.1n 0.930)
rg06  g06s  g06  50k
cg06  g06   0    10f
vq06  q06s  0  0.620
rq06  q06s  q06  50k
cq06  q06   0    10f
vg07  g07s  0  pwl(0 0.930  11n 0.930  11.1n 0.310  21n 0.310  21.1n 0.930  31n 0.930  31.1n 0.310)
rg07  g07s  g07  50k
cg07  g07   0    10f
vq07  q07s  0  0.620
rq07  q07s  q07  50k
cq07  q07   0    10f
vg08  g08s  0  pwl(0 0.310  11n 0.310  11.1n 0.930  21n 0.930  21.1n 0.310  31n 0.310  31.1n 0.930)
rg08  g08s  g08  50k
cg08  g08   0    10f
vq08  q08s  0  0.620
rq08  q08s  q08  50k
cq08  q08   0    10f
vg09  g09s  0  pwl(0 0.930  11n 0.930  11.1n 0.310  21n 0.310  21.1n 0.930  31n 0.930  31.1n 0.310)
rg09  g09s  g09  50k
cg09  g09   0    10f
vq09  q09s  0  0.620
rq09  q09s  q09  50k
cq09  q09   0    10f
vg10  g10s  0  pwl(0 0.310  11n 0.310  11.1n 0.930  21n 0.930  21.1n 0.310  31n 0.310  31.1n 0.930)
rg10  g10s  g10  50k
cg10  g10   0    10f
vq10  q10s  0  0.620
rq10  q10s  q10  50k
cq10  q10   0    10f
vg11  g11s  0  pwl(0 0.930  11n 0.930  11.1n 0.310  21n 0.310  21.1n 0.930  31n 0.930  31.1n 0.310)
rg11  g11s  g11  50k
cg11  g11   0    10f
vq11  q11s  0  0.620
rq11  q11s  q11  50k
cq11  q11   0    10f
vg12  g12s  0  pwl(0 0.310  11n 0.310  11.1n 0.930  21n 0.930  21.1n 0.310  31n 0.310  31.1n 0.930)
rg12  g12s  g12  50k
cg12  g12   0    10f
vq12  q12s  0  0.620
rq12  q12s  q12  50k
cq12  q12   0    10f
vg13  g13s  0  pwl(0 0.930  11n 0.930  11.1n 0.310  21n 0.310  21.1n 0.930  31n 0.930  31.1n 0.310)
rg13  g13s  g13  50k
cg13  g13   0    10f
vq13  q13s  0  0.620
rq13  q13s  q13  50k
cq13  q13   0    10f
vg14  g14s  0  pwl(0 0.310  11n 0.310  11.1n 0.930  21n 0.930  21.1n 0.310  31n 0.310  31.1n 0.930)
rg14  g14s  g14  50k
cg14  g14   0    10f
vq14  q14s  0  0.620
rq14  q14s  q14  50k
cq14  q14   0    10f
vg15  g15s  0  pwl(0 0.930  11n 0.930  11.1n 0.310  21n 0.310  21.1n 0.930  31n 0.930  31.1n 0.310)
rg15  g15s  g15  50k
cg15  g15   0    10f
vq15  q15s  0  0.620
rq15  q15s  q15  50k
cq15  q15   0    10f

* ---------------------------------------------------------------- device under test
xdut    sae
+       q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+       g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15
+       t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+       dvdd 0  fogtiq_saff

* ---------------------------------------------------------------- encoder inputs
ct01  t01  0  5f
ct02  t02  0  5f
ct03  t03  0  5f
ct04  t04  0  5f
ct05  t05  0  5f
ct06  t06  0  5f
ct07  t07  0  5f
ct08  t08  0  5f
ct09  t09  0  5f
ct10  t10  0  5f
ct11  t11  0  5f
ct12  t12  0  5f
ct13  t13  0  5f
ct14  t14  0  5f
ct15  t15  0  5f

.control
set num_threads=1
save v(sae) v(dvdd)
+    v(t01) v(t02) v(t03) v(t04) v(t05) v(t06) v(t07) v(t08)
+    v(t09) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
tran 10p 40n 0 10p

let half = v(dvdd)[0]/2

* ---------------------------------------------------------------- decisions, cycles 1 to 3
meas tran d01c1 trig v(sae) val=$&half rise=1 td=14n targ v(t01) val=$&half cross=1 td=14n
meas tran d01c2 trig v(sae) val=$&half rise=1 td=24n targ v(t01) val=$&half cross=1 td=24n
meas tran d01c3 trig v(sae) val=$&half rise=1 td=34n targ v(t01) val=$&half cross=1 td=34n
meas tran d02c1 trig v(sae) val=$&half rise=1 td=14n targ v(t02) val=$&half cross=1 td=14n
meas tran d02c2 trig v(sae) val=$&half rise=1 td=24n targ v(t02) val=$&half cross=1 td=24n
meas tran d02c3 trig v(sae) val=$&half rise=1 td=34n targ v(t02) val=$&half cross=1 td=34n
meas tran d03c1 trig v(sae) val=$&half rise=1 td=14n targ v(t03) val=$&half cross=1 td=14n
meas tran d03c2 trig v(sae) val=$&half rise=1 td=24n targ v(t03) val=$&half cross=1 td=24n
meas tran d03c3 trig v(sae) val=$&half rise=1 td=34n targ v(t03) val=$&half cross=1 td=34n
meas tran d04c1 trig v(sae) val=$&half rise=1 td=14n targ v(t04) val=$&half cross=1 td=14n
meas tran d04c2 trig v(sae) val=$&half rise=1 td=24n targ v(t04) val=$&half cross=1 td=24n
meas tran d04c3 trig v(sae) val=$&half rise=1 td=34n targ v(t04) val=$&half cross=1 td=34n
meas tran d05c1 trig v(sae) val=$&half rise=1 td=14n targ v(t05) val=$&half cross=1 td=14n
meas tran d05c2 trig v(sae) val=$&half rise=1 td=24n targ v(t05) val=$&half cross=1 td=24n
meas tran d05c3 trig v(sae) val=$&half rise=1 td=34n targ v(t05) val=$&half cross=1 td=34n
meas tran d06c1 trig v(sae) val=$&half rise=1 td=14n targ v(t06) val=$&half cross=1 td=14n
meas tran d06c2 trig v(sae) val=$&half rise=1 td=24n targ v(t06) val=$&half cross=1 td=24n
meas tran d06c3 trig v(sae) val=$&half rise=1 td=34n targ v(t06) val=$&half cross=1 td=34n
meas tran d07c1 trig v(sae) val=$&half rise=1 td=14n targ v(t07) val=$&half cross=1 td=14n
meas tran d07c2 trig v(sae) val=$&half rise=1 td=24n targ v(t07) val=$&half cross=1 td=24n
meas tran d07c3 trig v(sae) val=$&half rise=1 td=34n targ v(t07) val=$&half cross=1 td=34n
meas tran d08c1 trig v(sae) val=$&half rise=1 td=14n targ v(t08) val=$&half cross=1 td=14n
meas tran d08c2 trig v(sae) val=$&half rise=1 td=24n targ v(t08) val=$&half cross=1 td=24n
meas tran d08c3 trig v(sae) val=$&half rise=1 td=34n targ v(t08) val=$&half cross=1 td=34n
meas tran d09c1 trig v(sae) val=$&half rise=1 td=14n targ v(t09) val=$&half cross=1 td=14n
meas tran d09c2 trig v(sae) val=$&half rise=1 td=24n targ v(t09) val=$&half cross=1 td=24n
meas tran d09c3 trig v(sae) val=$&half rise=1 td=34n targ v(t09) val=$&half cross=1 td=34n
meas tran d10c1 trig v(sae) val=$&half rise=1 td=14n targ v(t10) val=$&half cross=1 td=14n
meas tran d10c2 trig v(sae) val=$&half rise=1 td=24n targ v(t10) val=$&half cross=1 td=24n
meas tran d10c3 trig v(sae) val=$&half rise=1 td=34n targ v(t10) val=$&half cross=1 td=34n
meas tran d11c1 trig v(sae) val=$&half rise=1 td=14n targ v(t11) val=$&half cross=1 td=14n
meas tran d11c2 trig v(sae) val=$&half rise=1 td=24n targ v(t11) val=$&half cross=1 td=24n
meas tran d11c3 trig v(sae) val=$&half rise=1 td=34n targ v(t11) val=$&half cross=1 td=34n
meas tran d12c1 trig v(sae) val=$&half rise=1 td=14n targ v(t12) val=$&half cross=1 td=14n
meas tran d12c2 trig v(sae) val=$&half rise=1 td=24n targ v(t12) val=$&half cross=1 td=24n
meas tran d12c3 trig v(sae) val=$&half rise=1 td=34n targ v(t12) val=$&half cross=1 td=34n
meas tran d13c1 trig v(sae) val=$&half rise=1 td=14n targ v(t13) val=$&half cross=1 td=14n
meas tran d13c2 trig v(sae) val=$&half rise=1 td=24n targ v(t13) val=$&half cross=1 td=24n
meas tran d13c3 trig v(sae) val=$&half rise=1 td=34n targ v(t13) val=$&half cross=1 td=34n
meas tran d14c1 trig v(sae) val=$&half rise=1 td=14n targ v(t14) val=$&half cross=1 td=14n
meas tran d14c2 trig v(sae) val=$&half rise=1 td=24n targ v(t14) val=$&half cross=1 td=24n
meas tran d14c3 trig v(sae) val=$&half rise=1 td=34n targ v(t14) val=$&half cross=1 td=34n
meas tran d15c1 trig v(sae) val=$&half rise=1 td=14n targ v(t15) val=$&half cross=1 td=14n
meas tran d15c2 trig v(sae) val=$&half rise=1 td=24n targ v(t15) val=$&half cross=1 td=24n
meas tran d15c3 trig v(sae) val=$&half rise=1 td=34n targ v(t15) val=$&half cross=1 td=34n

* ---------------------------------------------------------------- figure
let worst = 0
foreach latch 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  foreach cycle 1 2 3
    let decision = d{$latch}c{$cycle}
    if decision > worst
      let worst = decision
    end
  end
end
let decision_ns = 1e9*worst
echo "decision_ns = $&decision_ns"
.endc

.end
