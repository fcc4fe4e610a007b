fogtiq_ldo rail over VIN and ground current
* ----------------------------------------------------------------
* ldo_dc.sp
* LDO output over VIN and ground current
* ----------------------------------------------------------------

.include ../build/spice/fogtiq_ldo.spice
.include ../build/spice/fogtiq_tiq.spice

* ---------------------------------------------------------------- supplies
vvin    vin      0      {vdd}
vvss    vss      0      0
vvref   refsrc   0      0.600
rref    refsrc   vref   1k

* ---------------------------------------------------------------- regulator
* eq_b low leaves the hold-phase load off, as while the array tracks
vdvdd   dvdd 0      {dvdd}
ven     en   0      {dvdd}
xldo    vin  vref  vreg  vss  en  dvdd  fb  fb  vss  fogtiq_ldo

* ---------------------------------------------------------------- array load
vdraw   vreg     vtiq   0
vhold   holdsrc  0      0.60
rhold   holdsrc  hold   50
xtiq    hold vin vss vtiq vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+       g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq

.control
set num_threads=1

* ---------------------------------------------------------------- line
dc vvin 2.50 3.46 0.01
meas dc vreg_lo find v(vreg) at=2.50
meas dc vreg_hi find v(vreg) at=3.45
let line_mv = (vreg_hi - vreg_lo)*1e3
echo "vreg_v = $&vreg_lo"
echo "vreg_v = $&vreg_hi"
echo "line_mv = $&line_mv"

* ---------------------------------------------------------------- ground current
* VIN current less the array's draw, at the corner's VIN
op
let iq_ua = (-i(vvin) - i(vdraw))*1e6
let draw_ua = i(vdraw)*1e6
echo "iq_ua = $&iq_ua"
echo "draw_ua = $&draw_ua"
.endc

.end
