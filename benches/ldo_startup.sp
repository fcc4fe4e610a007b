fogtiq_ldo start-up from a 10 us VIN ramp
* ----------------------------------------------------------------
* ldo_startup.sp
* LDO start-up peak, settling and pass Vsg
* ----------------------------------------------------------------

.include ../build/spice/fogtiq_ldo.spice
.include ../build/spice/fogtiq_tiq.spice

* ---------------------------------------------------------------- supplies
* VIN ramps from 0 at t = 0. vref follows and reaches 0.600 V as VIN passes 1.0 V.
vvin    vinsrc   0      pwl(0 0 10u {vdd})
rvin    vinsrc   vin    0.1
vvss    vss      0      0
vvref   refsrc   0      pwl(0 0 {10u/vdd} 0.600 40u 0.600)
rref    refsrc   vref   1k

* ---------------------------------------------------------------- regulator
* eq_b low leaves the hold-phase load off, as while the array tracks
vdvdd   dvdd 0      {dvdd}
ven     en   0      {dvdd}
xldo    vin  vref  vreg  vss  en  dvdd  fb  fb  vss  fogtiq_ldo

* ---------------------------------------------------------------- array load
vhold   holdsrc  0      0.60
rhold   holdsrc  hold   50
xtiq    hold vin vss vreg vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+       g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq

.save v(vin) v(vreg) v(xldo.gate)
.tran 5n 40u 0 20n

.control
set num_threads=1
run
wrdata ldo_startup_rail.txt v(vin) v(vreg)

* ---------------------------------------------------------------- figures
* settle_us is the last sample outside 1.17 to 1.23 V.
let outside = (v(vreg) lt 1.17) | (v(vreg) gt 1.23)
let settle_us = vecmax(time*outside)*1e6
let peak_v = vecmax(v(vreg))
let vsg_max_v = vecmax(v(vin) - v(xldo.gate))
let final_v = v(vreg)[length(v(vreg))-1]
echo "settle_us = $&settle_us"
echo "peak_v = $&peak_v"
echo "vsg_max_v = $&vsg_max_v"
echo "final_v = $&final_v"
.endc

.end
