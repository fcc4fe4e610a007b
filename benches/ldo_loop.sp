fogtiq_ldo loop gain at the array's least and greatest draw
* ----------------------------------------------------------------
* ldo_loop.sp
* LDO return ratio by Tian's two-injection method
* ----------------------------------------------------------------

.include ../build/spice/fogtiq_ldo.spice
.include ../build/spice/fogtiq_tiq.spice

* ---------------------------------------------------------------- supplies
vvin    vin      0      {vdd}
vvss    vss      0      0
vvref   refsrc   0      0.600
rref    refsrc   vref   1k

* ---------------------------------------------------------------- regulator
* The regulator's divider tap and feedback input are pins of their own, so
* the probe sits between them on the block itself. The gate capacitance at
* vfb is not small against the 30 kohm tap above a few MHz, so the return
* ratio is taken by Tian's method from one voltage and one current injection.
vdvdd   dvdd 0      {dvdd}
ven     en   0      {dvdd}
xldo    vin  vref  vreg  vss  en  dvdd  fbtap  fbamp  vss  fogtiq_ldo
vinj    fbamp    fbtap  dc 0 ac 1
iinj    0        fbamp  dc 0 ac 0

* ---------------------------------------------------------------- array load
vdraw   vreg     vtiq   0
vhold   holdsrc  0      0.30
rhold   holdsrc  hold   50
veq     eqn      0      0
xtiq    hold eqn vss vtiq vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+       g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq

.control
set num_threads=1

* ---------------------------------------------------------------- greatest draw
* The array draws most either in hold, with E_k open, near mid-scale, or
* while it tracks with every E_k closed. Both are swept and the larger is kept.
* ngspice names plots by a count shared by every analysis, so the figures of
* each sweep are kept in variables and each AC run is named after its plot.
dc vhold 0.30 0.90 0.01
meas dc open_at max_at i(vdraw)
meas dc open_max max i(vdraw)
set open_at = "$&open_at"
set open_max = "$&open_max"
op
let vin_dc = v(vin)
set vin_dc = "$&vin_dc"
alter veq dc = $vin_dc
dc vhold 0.30 0.90 0.01
meas dc closed_at max_at i(vdraw)
meas dc closed_max max i(vdraw)
meas dc closed_min min i(vdraw)
let draw_open_ua = $open_max * 1e6
let draw_closed_ua = closed_max * 1e6
let draw_closed_span_ua = (closed_max - closed_min) * 1e6
echo "draw_open_max_ua = $&draw_open_ua"
echo "draw_closed_max_ua = $&draw_closed_ua"
echo "draw_closed_span_ua = $&draw_closed_span_ua"
if closed_max > $open_max
  set hold_max = "$&closed_at"
  set eq_max = $vin_dc
else
  set hold_max = $open_at
  set eq_max = 0
end
echo "hold_max_v = $hold_max"
alter veq dc = 0

* ---------------------------------------------------------------- loop gain
* Tian's return ratio from a voltage run and a current run. The margin is
* the angle from -1 at the crossing, since the array's negative slope near
* a transition can flip the sign of the return ratio at low frequency.
define tian(vx1, ix1, vx2, ix2) -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))

* least draw
alter vhold dc = 0.30
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 10k 1g
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10k 1g
set current_run = $curplot
let loop = tian({$voltage_run}.v(fbamp), {$voltage_run}.i(vinj), {$current_run}.v(fbamp), {$current_run}.i(vinj))
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)
wrdata ldo_loop_least.txt loop_db loop_deg
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let pm = 180 - abs(phase_ugf)
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"

* greatest draw
alter vhold dc = $hold_max
alter veq dc = $eq_max
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 10k 1g
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10k 1g
set current_run = $curplot
let loop = tian({$voltage_run}.v(fbamp), {$voltage_run}.i(vinj), {$current_run}.v(fbamp), {$current_run}.i(vinj))
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)
wrdata ldo_loop_greatest.txt loop_db loop_deg
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let pm = 180 - abs(phase_ugf)
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
