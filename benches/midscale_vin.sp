* mid-scale transition against VIN
* ----------------------------------------------------------------
* midscale_vin.sp
* Mid-scale transition at VIN 2.5 and 3.45 V
* ----------------------------------------------------------------

.include spice/fogtiq.spice

* A long clocked run: KLU and a looser reltol keep it within its CPU budget.
.option reltol=1e-3 klu

* ---------------------------------------------------------------- supplies and reference
vvin   vin      0 {vdd}
vdvdd  dvdd     0 {dvdd}
vref   vref_src 0 0.600
rref   vref_src vref 1k

* ---------------------------------------------------------------- stimulus
* 90 samples from 0.55 to 0.67 V, which hold transition 8 at every corner
vclk   clk_src 0 pulse({dvdd} 0 9.95n 100p 100p 4.9n 10n)
rclk   clk_src clk 50
vain   ain_src 0 pwl(0 0.55 10n 0.55 900n 0.67 1000n 0.67)
rain   ain_src ain 50

* ---------------------------------------------------------------- front end
* The encoder is left out: the transition is read from g08 - q08 at each sae rise.
ven    en 0 {dvdd}
xfront ain clk en t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 clk_enc en_enc vref vin dvdd vss fogtiq_front
vvss   vss 0 0

.control
set num_threads=1
save xfront.sae xfront.q08 xfront.g08
alter vvin dc=2.5
tran 50p 920n
wrdata midscale_low.txt v(xfront.sae) v(xfront.g08)-v(xfront.q08)
alter vvin dc=3.45
tran 50p 920n
wrdata midscale_high.txt v(xfront.sae) v(xfront.g08)-v(xfront.q08)
.endc
.end
