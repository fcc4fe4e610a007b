* ----------------------------------------------------------------
* fogtiq.spice
* Top of the fogtiq flash ADC macro
* ----------------------------------------------------------------

* ---------------------------------------------------------------- analog front end
.subckt fogtiq_front ain clk en t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 clk_enc en_enc vref vin dvdd vss
xldo   vin vref vreg eq_b en dvdd ldo_fb ldo_fb vss fogtiq_ldo
xclk   clk en sae trk trk_b eq eq_b clk_enc en_enc dvdd vin vss fogtiq_clk
xth    ain hold trk trk_b vin vss fogtiq_th
xarray hold eq eq_b vreg vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq
xsaff  sae q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 dvdd vss fogtiq_saff
.ends fogtiq_front

* ---------------------------------------------------------------- encoder input and wire load
* Benches that replay the encoder's RTL on the recorded t lines load them
* with this cell in place of the co-simulated encoder.
.subckt fogtiq_encoder_load t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 clk_enc en_enc vss
xwt01  t01 vss cparasitic C=5f
xwt02  t02 vss cparasitic C=5f
xwt03  t03 vss cparasitic C=5f
xwt04  t04 vss cparasitic C=5f
xwt05  t05 vss cparasitic C=5f
xwt06  t06 vss cparasitic C=5f
xwt07  t07 vss cparasitic C=5f
xwt08  t08 vss cparasitic C=5f
xwt09  t09 vss cparasitic C=5f
xwt10  t10 vss cparasitic C=5f
xwt11  t11 vss cparasitic C=5f
xwt12  t12 vss cparasitic C=5f
xwt13  t13 vss cparasitic C=5f
xwt14  t14 vss cparasitic C=5f
xwt15  t15 vss cparasitic C=5f
xwck   clk_enc vss cparasitic C=5f
xwen   en_enc vss cparasitic C=5f
.ends fogtiq_encoder_load

* ---------------------------------------------------------------- macro
.subckt fogtiq ain clk en rst_n dout0 dout1 dout2 dout3 vref vin dvdd vss
xfront ain clk en t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 clk_enc en_enc vref vin dvdd vss fogtiq_front
xload  t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 clk_enc en_enc vss fogtiq_encoder_load

* The thresholds sit at mid-rail of the lowest dvdd so that a slow t edge
* is never read as unknown, and the bridge delays are set explicitly because
* their 1 ns defaults would eat the register's setup time. The co-simulation
* maps a list to its vector most significant bit first.
aread  [t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 clk_enc rst_n en_enc] [td01 td02 td03 td04 td05 td06 td07 td08 td09 td10 td11 td12 td13 td14 td15 clk_d rst_d en_d] fogtiq_read
aenc   [en_d rst_d clk_d td15 td14 td13 td12 td11 td10 td09 td08 td07 td06 td05 td04 td03 td02 td01] [dd3 dd2 dd1 dd0] fogtiq_encode
adrive [dd0 dd1 dd2 dd3] [dout0 dout1 dout2 dout3] fogtiq_drive
.model fogtiq_read   adc_bridge in_low=0.54 in_high=0.54 rise_delay=1p  fall_delay=1p
.model fogtiq_encode d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fogtiq_encoder.vvp"] delay=10p
.model fogtiq_drive  dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
.ends fogtiq
