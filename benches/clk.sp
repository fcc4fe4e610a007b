* clock generator phases
* ----------------------------------------------------------------
* clk.sp
* Clock generator phases with its real loads
* ----------------------------------------------------------------

.include spice/fogtiq.spice

* ---------------------------------------------------------------- supplies
vvin  vin  0 {vdd}
vdvdd dvdd 0 {dvdd}
vreg  vreg 0 1.2
vss   vss  0 0

* ---------------------------------------------------------------- stimulus
vclk  clk_src 0 pulse({dvdd} 0 10n 100p 100p 4.9n 10n)
rclk  clk_src clk 50
vain  ain_src 0 0.6
rain  ain_src ain 50

* ---------------------------------------------------------------- clock generator and its loads
xclk   clk dvdd sae trk trk_b eq eq_b clk_enc en_enc dvdd vin vss fogtiq_clk
xth    ain hold trk trk_b vin vss fogtiq_th
xarray hold eq eq_b vreg vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq
xsaff  sae q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 dvdd vss fogtiq_saff

.control
set num_threads=1
save clk sae trk trk_b dvdd vin i(vvin) i(vdvdd)
tran 20p 40n
let half_clk = v(dvdd)[0] / 2
let half_vin = v(vin)[0] / 2
meas tran clk_fall when v(clk)=half_clk fall=3
meas tran trk_fall when v(trk)=half_vin fall=3
meas tran trkb_rise when v(trk_b)=half_vin rise=3
meas tran clk_rise when v(clk)=half_clk rise=2
meas tran sae_rise when v(sae)=half_clk rise=2
meas tran trk_rise when v(trk)=half_vin rise=2
meas tran vin_avg avg i(vvin) from=20n to=40n
meas tran dvdd_avg avg i(vdvdd) from=20n to=40n
let sample_delay_ps = (trk_fall - clk_fall) * 1e12
let skew_ps = (trkb_rise - trk_fall) * 1e12
let sae_delay_ps = (sae_rise - clk_rise) * 1e12
let track_gap_ns = (trk_rise - sae_rise) * 1e9
let track_window_ns = (trk_fall - trk_rise) * 1e9
let vin_ua = -vin_avg * 1e6
let dvdd_ua = -dvdd_avg * 1e6
echo "sample_delay_ps = $&sample_delay_ps"
echo "skew_ps = $&skew_ps"
echo "sae_delay_ps = $&sae_delay_ps"
echo "track_gap_ns = $&track_gap_ns"
echo "track_window_ns = $&track_window_ns"
echo "vin_ua = $&vin_ua"
echo "dvdd_ua = $&dvdd_ua"
.endc
.end
