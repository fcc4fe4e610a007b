* tiq array dc transfer
* ----------------------------------------------------------------
* tiq_dc.sp
* Array DC transfer and draw on an ideal rail
* ----------------------------------------------------------------

.include spice/fogtiq.spice

* ---------------------------------------------------------------- array on an ideal rail
vreg  vreg 0 1.2
vss   vss  0 0
vhold hold 0 0.6
xarray hold vss vss vreg vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq

.control
set num_threads=1
dc vhold 0.25 0.95 0.0005
wrdata tiq_dc_transfer.txt v(q01) v(q02) v(q03) v(q04) v(q05) v(q06) v(q07) v(q08) v(q09) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
meas dc t01 when v(g01)=v(q01) cross=1
meas dc t02 when v(g02)=v(q02) cross=1
meas dc t03 when v(g03)=v(q03) cross=1
meas dc t04 when v(g04)=v(q04) cross=1
meas dc t05 when v(g05)=v(q05) cross=1
meas dc t06 when v(g06)=v(q06) cross=1
meas dc t07 when v(g07)=v(q07) cross=1
meas dc t08 when v(g08)=v(q08) cross=1
meas dc t09 when v(g09)=v(q09) cross=1
meas dc t10 when v(g10)=v(q10) cross=1
meas dc t11 when v(g11)=v(q11) cross=1
meas dc t12 when v(g12)=v(q12) cross=1
meas dc t13 when v(g13)=v(q13) cross=1
meas dc t14 when v(g14)=v(q14) cross=1
meas dc t15 when v(g15)=v(q15) cross=1
meas dc draw_peak min i(vreg)
meas dc draw_low find i(vreg) at=0.30
let draw_peak_ua = -1e6 * draw_peak
let draw_low_ua = -1e6 * draw_low
let lsb = (t15 - t01) / 14
let dnl_dc_lsb = 0
let dnl = abs((t02 - t01) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t03 - t02) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t04 - t03) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t05 - t04) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t06 - t05) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t07 - t06) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t08 - t07) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t09 - t08) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t10 - t09) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t11 - t10) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t12 - t11) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t13 - t12) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t14 - t13) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end
let dnl = abs((t15 - t14) / lsb - 1)
if dnl > dnl_dc_lsb
  let dnl_dc_lsb = dnl
end

let scale = 1000
let t01 = t01 * scale
let t02 = t02 * scale
let t03 = t03 * scale
let t04 = t04 * scale
let t05 = t05 * scale
let t06 = t06 * scale
let t07 = t07 * scale
let t08 = t08 * scale
let t09 = t09 * scale
let t10 = t10 * scale
let t11 = t11 * scale
let t12 = t12 * scale
let t13 = t13 * scale
let t14 = t14 * scale
let t15 = t15 * scale
echo "t01_mv = $&t01"
echo "t02_mv = $&t02"
echo "t03_mv = $&t03"
echo "t04_mv = $&t04"
echo "t05_mv = $&t05"
echo "t06_mv = $&t06"
echo "t07_mv = $&t07"
echo "t08_mv = $&t08"
echo "t09_mv = $&t09"
echo "t10_mv = $&t10"
echo "t11_mv = $&t11"
echo "t12_mv = $&t12"
echo "t13_mv = $&t13"
echo "t14_mv = $&t14"
echo "t15_mv = $&t15"
echo "draw_peak_ua = $&draw_peak_ua"
echo "draw_low_ua = $&draw_low_ua"
echo "dnl_dc_lsb = $&dnl_dc_lsb"
.endc
.end
