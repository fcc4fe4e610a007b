fogtiq_saff decision time, polarity and hold
* ----------------------------------------------------------------
* saff.sp
* Sense-amplifier bank decision time and polarity
* ----------------------------------------------------------------

.include ../build/spice/fogtiq_saff.spice

* ---------------------------------------------------------------- supplies
vdvdd   dvdd    0    {dvdd}

* ---------------------------------------------------------------- sae
* sae rises at 5 ns of each 10 ns cycle, four cycles.
vsae    saesrc  0    pulse(0 {dvdd} 4.95n 100p 100p 4.9n 10n)
rsae    saesrc  sae  100

* ---------------------------------------------------------------- quantizer outputs
* Each input sits behind 50 kohm and 10 fF, like a quantizer or gain inverter
* output. Levels move at 7, 17 and 27 ns, while sae is still high, so the
* latches also hold against moving inputs. Cycle 0 sets every latch opposite
* to cycle 1, so cycles 1 to 3 each flip the timed latches.
*   latch  cycles 1 to 3 (g - q)
*   01 02  +-100 mV about 0.6 V, alternating
*   03 04  +-10 mV about 0.6 V, alternating
*   05 06  rail to rail, alternating
*   07 08  rail, then 10 mV of the other sign
*   09 10  20 mV about 0.5 V and 0.7 V
*   11     300 mV about 0.6 V
*   12 13  one input at 0.6 V, the other at a rail
*   14 15  repeated decisions
vg01  g01s  0  pwl(0 0.000  7n 0.000  7.1n 0.650  17n 0.650  17.1n 0.550  27n 0.550  27.1n 0.650)
rg01  g01s  g01  50k
cg01  g01   0    10f
vq01  q01s  0  pwl(0 1.200  7n 1.200  7.1n 0.550  17n 0.550  17.1n 0.650  27n 0.650  27.1n 0.550)
rq01  q01s  q01  50k
cq01  q01   0    10f
vg02  g02s  0  pwl(0 1.200  7n 1.200  7.1n 0.550  17n 0.550  17.1n 0.650  27n 0.650  27.1n 0.550)
rg02  g02s  g02  50k
cg02  g02   0    10f
vq02  q02s  0  pwl(0 0.000  7n 0.000  7.1n 0.650  17n 0.650  17.1n 0.550  27n 0.550  27.1n 0.650)
rq02  q02s  q02  50k
cq02  q02   0    10f
vg03  g03s  0  pwl(0 0.000  7n 0.000  7.1n 0.605  17n 0.605  17.1n 0.595  27n 0.595  27.1n 0.605)
rg03  g03s  g03  50k
cg03  g03   0    10f
vq03  q03s  0  pwl(0 1.200  7n 1.200  7.1n 0.595  17n 0.595  17.1n 0.605  27n 0.605  27.1n 0.595)
rq03  q03s  q03  50k
cq03  q03   0    10f
vg04  g04s  0  pwl(0 1.200  7n 1.200  7.1n 0.595  17n 0.595  17.1n 0.605  27n 0.605  27.1n 0.595)
rg04  g04s  g04  50k
cg04  g04   0    10f
vq04  q04s  0  pwl(0 0.000  7n 0.000  7.1n 0.605  17n 0.605  17.1n 0.595  27n 0.595  27.1n 0.605)
rq04  q04s  q04  50k
cq04  q04   0    10f
vg05  g05s  0  pwl(0 0.000  7n 0.000  7.1n 1.200  17n 1.200  17.1n 0.000  27n 0.000  27.1n 1.200)
rg05  g05s  g05  50k
cg05  g05   0    10f
vq05  q05s  0  pwl(0 1.200  7n 1.200  7.1n 0.000  17n 0.000  17.1n 1.200  27n 1.200  27.1n 0.000)
rq05  q05s  q05  50k
cq05  q05   0    10f
vg06  g06s  0  pwl(0 1.200  7n 1.200  7.1n 0.000  17n 0.000  17.1n 1.200  27n 1.200  27.1n 0.000)
rg06  g06s  g06  50k
cg06  g06   0    10f
vq06  q06s  0  pwl(0 0.000  7n 0.000  7.1n 1.200  17n 1.200  17.1n 0.000  27n 0.000  27.1n 1.200)
rq06  q06s  q06  50k
cq06  q06   0    10f
vg07  g07s  0  pwl(0 1.200  7n 1.200  7.1n 0.000  17n 0.000  17.1n 0.605  27n 0.605  27.1n 0.595)
rg07  g07s  g07  50k
cg07  g07   0    10f
vq07  q07s  0  pwl(0 0.000  7n 0.000  7.1n 1.200  17n 1.200  17.1n 0.595  27n 0.595  27.1n 0.605)
rq07  q07s  q07  50k
cq07  q07   0    10f
vg08  g08s  0  pwl(0 0.000  7n 0.000  7.1n 1.200  17n 1.200  17.1n 0.595  27n 0.595  27.1n 0.605)
rg08  g08s  g08  50k
cg08  g08   0    10f
vq08  q08s  0  pwl(0 1.200  7n 1.200  7.1n 0.000  17n 0.000  17.1n 0.605  27n 0.605  27.1n 0.595)
rq08  q08s  q08  50k
cq08  q08   0    10f
vg09  g09s  0  pwl(0 0.000  7n 0.000  7.1n 0.510  17n 0.510  17.1n 0.490  27n 0.490  27.1n 0.510)
rg09  g09s  g09  50k
cg09  g09   0    10f
vq09  q09s  0  pwl(0 1.200  7n 1.200  7.1n 0.490  17n 0.490  17.1n 0.510  27n 0.510  27.1n 0.490)
rq09  q09s  q09  50k
cq09  q09   0    10f
vg10  g10s  0  pwl(0 1.200  7n 1.200  7.1n 0.690  17n 0.690  17.1n 0.710  27n 0.710  27.1n 0.690)
rg10  g10s  g10  50k
cg10  g10   0    10f
vq10  q10s  0  pwl(0 0.000  7n 0.000  7.1n 0.710  17n 0.710  17.1n 0.690  27n 0.690  27.1n 0.710)
rq10  q10s  q10  50k
cq10  q10   0    10f
vg11  g11s  0  pwl(0 0.000  7n 0.000  7.1n 0.750  17n 0.750  17.1n 0.450  27n 0.450  27.1n 0.750)
rg11  g11s  g11  50k
cg11  g11   0    10f
vq11  q11s  0  pwl(0 1.200  7n 1.200  7.1n 0.450  17n 0.450  17.1n 0.750  27n 0.750  27.1n 0.450)
rq11  q11s  q11  50k
cq11  q11   0    10f
vg12  g12s  0  pwl(0 0.000  7n 0.000  7.1n 1.200  17n 1.200  17.1n 0.600  27n 0.600  27.1n 0.000)
rg12  g12s  g12  50k
cg12  g12   0    10f
vq12  q12s  0  pwl(0 1.200  7n 1.200  7.1n 0.600  17n 0.600  17.1n 1.200  27n 1.200  27.1n 0.600)
rq12  q12s  q12  50k
cq12  q12   0    10f
vg13  g13s  0  pwl(0 0.000  7n 0.000  7.1n 0.600  17n 0.600  17.1n 0.000  27n 0.000  27.1n 0.600)
rg13  g13s  g13  50k
cg13  g13   0    10f
vq13  q13s  0  pwl(0 1.200  7n 1.200  7.1n 0.000  17n 0.000  17.1n 0.600  27n 0.600  27.1n 0.000)
rq13  q13s  q13  50k
cq13  q13   0    10f
vg14  g14s  0  pwl(0 0.000  7n 0.000  7.1n 0.650  17n 0.650  17.1n 0.650  27n 0.650  27.1n 0.550)
rg14  g14s  g14  50k
cg14  g14   0    10f
vq14  q14s  0  pwl(0 1.200  7n 1.200  7.1n 0.550  17n 0.550  17.1n 0.550  27n 0.550  27.1n 0.650)
rq14  q14s  q14  50k
cq14  q14   0    10f
vg15  g15s  0  pwl(0 1.200  7n 1.200  7.1n 0.595  17n 0.595  17.1n 0.595  27n 0.595  27.1n 0.605)
rg15  g15s  g15  50k
cg15  g15   0    10f
vq15  q15s  0  pwl(0 0.000  7n 0.000  7.1n 0.605  17n 0.605  17.1n 0.605  27n 0.605  27.1n 0.595)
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
save v(sae) v(dvdd) v(g03) v(q03) i(vdvdd) i(vsae)
+    v(t01) v(t02) v(t03) v(t04) v(t05) v(t06) v(t07) v(t08)
+    v(t09) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
tran 10p 45n 0 10p

let half = v(dvdd)[0]/2

* ---------------------------------------------------------------- decision, 100 mV
meas tran d01c1 trig v(sae) val=$&half rise=1 td=14n targ v(t01) val=$&half cross=1 td=14n
meas tran d01c2 trig v(sae) val=$&half rise=1 td=24n targ v(t01) val=$&half cross=1 td=24n
meas tran d01c3 trig v(sae) val=$&half rise=1 td=34n targ v(t01) val=$&half cross=1 td=34n
meas tran d02c1 trig v(sae) val=$&half rise=1 td=14n targ v(t02) val=$&half cross=1 td=14n
meas tran d02c2 trig v(sae) val=$&half rise=1 td=24n targ v(t02) val=$&half cross=1 td=24n
meas tran d02c3 trig v(sae) val=$&half rise=1 td=34n targ v(t02) val=$&half cross=1 td=34n

* ---------------------------------------------------------------- decision, 10 mV
meas tran d03c1 trig v(sae) val=$&half rise=1 td=14n targ v(t03) val=$&half cross=1 td=14n
meas tran d03c2 trig v(sae) val=$&half rise=1 td=24n targ v(t03) val=$&half cross=1 td=24n
meas tran d03c3 trig v(sae) val=$&half rise=1 td=34n targ v(t03) val=$&half cross=1 td=34n
meas tran d04c1 trig v(sae) val=$&half rise=1 td=14n targ v(t04) val=$&half cross=1 td=14n
meas tran d04c2 trig v(sae) val=$&half rise=1 td=24n targ v(t04) val=$&half cross=1 td=24n
meas tran d04c3 trig v(sae) val=$&half rise=1 td=34n targ v(t04) val=$&half cross=1 td=34n

* ---------------------------------------------------------------- kickback on 10 mV
* Largest move of the 10 mV input towards zero between sae and the decision.
let diff03 = v(g03) - v(q03)
let tdec = 15n + d03c1
meas tran kb0   find diff03 at=14.9n
meas tran kbmin min  diff03 from=14.9n to=$&tdec

* ---------------------------------------------------------------- charge
* dvdd over one whole cycle; sae on its rising edge only, as the bank's clock load.
meas tran qdvdd integ i(vdvdd) from=15n to=25n
meas tran qsae  integ i(vsae)  from=14.9n to=15.9n

* ---------------------------------------------------------------- figures
let dec100  = 1e9*max(max(max(d01c1, d01c2), max(d01c3, d02c1)), max(d02c2, d02c3))
let dec10   = 1e9*max(max(max(d03c1, d03c2), max(d03c3, d04c1)), max(d04c2, d04c3))
let kick    = 1e3*(kb0 - kbmin)
let qlatch  = -1e15*qdvdd/15
let qclock  = -1e15*qsae
echo "decision_ns = $&dec100"
echo "decision_10mv_ns = $&dec10"
echo "kickback_mv = $&kick"
echo "charge_per_latch_fc = $&qlatch"
echo "sae_charge_fc = $&qclock"

* ---------------------------------------------------------------- polarity and hold
* Each output is read 1.5 ns after its sae rise and again just before the
* next one, against the sign of g - q, latch by latch and cycle by cycle.
linearize
let half = v(dvdd)[0]/2
compose expect values 0 1 0 1  1 0 1 0  0 1 0 1  1 0 1 0  0 1 0 1
+                     1 0 1 0  1 0 1 0  0 1 0 1  0 1 0 1  1 0 1 0
+                     0 1 0 1  0 1 0 0  0 1 0 1  0 1 1 0  1 0 0 1
let errors = 0
let n = 0
foreach out t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
  let c = 0
  repeat 4
    let want  = expect[4*n + c]
    let early = v($out)[1000*c + 650] gt half
    let late  = v($out)[1000*c + 1490] gt half
    let errors = errors + (early ne want) + (late ne want)
    let c = c + 1
  end
  let n = n + 1
end

echo "errors = $&errors"
.endc

.end
