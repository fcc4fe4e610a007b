* whole-circuit ramp at 100 MS/s
* ----------------------------------------------------------------
* ramp.sp
* Whole-circuit 320-cycle ramp at 100 MS/s
* ----------------------------------------------------------------

.include spice/fogtiq.spice

* A long clocked run: KLU and a looser reltol keep it within its CPU budget.
.option reltol=1e-3 klu

.param period = 10n
.param start  = 10n
.param finish = {start + 319 * period}

* ---------------------------------------------------------------- supplies and reference
vvin   vin      0 {vdd}
vdvdd  dvdd     0 {dvdd}
vref   vref_src 0 0.600
rref   vref_src vref 1k

* ---------------------------------------------------------------- stimulus
* clk starts high so that the operating point finds the switch tracking,
* and falls (samples) at first + n * period
vclk   clk_src 0 pulse({dvdd} 0 {start - 50p} 100p 100p {period / 2 - 100p} {period})
rclk   clk_src clk 50
vrst   rst_src 0 pwl(0 0 {start / 2} 0 {start / 2 + 100p} {dvdd})
rrst   rst_src rst_n 50
vain   ain_src 0 pwl(0 0.30 {start} 0.30 {finish} 0.90 {finish + 3 * period} 0.90)
rain   ain_src ain 50

* ---------------------------------------------------------------- macro and output load
ven    en 0 {dvdd}
xadc   ain clk en rst_n dout0 dout1 dout2 dout3 vref vin dvdd vss fogtiq
vvss   vss 0 0
cout0  dout0 0 5f
cout1  dout1 0 5f
cout2  dout2 0 5f
cout3  dout3 0 5f

.control
set num_threads=1
save dout0 dout1 dout2 dout3 vin dvdd i(vvin) i(vdvdd)
tran 50p 3220n
wrdata ramp_bits.txt v(dout0) v(dout1) v(dout2) v(dout3)
meas tran vin_average avg i(vvin) from=10n to=3200n
meas tran dvdd_average avg i(vdvdd) from=10n to=3200n
let vin_mw = -vin_average * 1000 * v(vin)[0]
let dvdd_mw = -dvdd_average * 1000 * v(dvdd)[0]
echo "vin_mw = $&vin_mw"
echo "dvdd_mw = $&dvdd_mw"
.endc
.end
