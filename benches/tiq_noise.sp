fogtiq_tiq input-referred noise at mid-scale
* ----------------------------------------------------------------
* tiq_noise.sp
* Mid-scale quantizer noise and hold kT/C
* ----------------------------------------------------------------

.include ../build/spice/fogtiq_th.spice
.include ../build/spice/fogtiq_tiq.spice

* ---------------------------------------------------------------- supplies
vvreg   vreg     0      1.2
vvin    vin      0      {vdd}
vvss    vss      0      0
btemp   celsius  0      v=temper

* ---------------------------------------------------------------- array in hold
* E_k open and its dummies on, as the clock generator leaves them in hold.
* The dummies are fully on, but each has its drain and source on one node,
* which shorts its channel noise.
vhold   hold     0      dc 0.60 ac 1
xarray  hold vss vin vreg vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+       g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq

* ---------------------------------------------------------------- T/H, held open
* The T/H is kept out of the .noise path, so that its kT/C does not rest on
* how the kit models a fully-on switch's thermal noise. kT/C is computed from
* the hold capacitance read here instead. The T/H sits on nodes of its own,
* every one tied to an ideal source, with no path to q08 or g08.
vthin   thin     0      0.60
vthhold thhold   0      dc 0.60 ac 0
xth     thin  thhold  vss  vin  vin  vss  fogtiq_th

.control
set num_threads=1

* ---------------------------------------------------------------- balance of slot 8
dc vhold 0.45 0.75 0.2m
meas dc hold_coarse_v when v(q08)=v(g08) cross=1
let low = hold_coarse_v - 0.5m
let high = hold_coarse_v + 0.5m
dc vhold $&low $&high 1u
meas dc hold_balance_v when v(q08)=v(g08) cross=1
alter vhold dc = hold_balance_v

op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"

* ---------------------------------------------------------------- pair gain and pole
ac dec 20 1k 10g
let pair_db = db(v(q08) - v(g08))
meas ac pair_gain_db find pair_db at=1e3
let pair_drop = pair_db - pair_gain_db + 3
meas ac pair_pole_hz when pair_drop=0 fall=1
set pair_pole = "$&pair_pole_hz"

* ---------------------------------------------------------------- noise bandwidth
* E_k opens with the T/H and sae samples q08 - g08 about 5 ns later. Over that
* window the pair is a leaky integrator with its own pole, whose noise
* bandwidth is (1 + d) / (4 tau (1 - d)), d = exp(-window / tau). With the pole
* near 1 MHz this is close to 1 / (2 window), twice the 1 / (4 window) of a
* pair that would settle with a time constant equal to the window.
let window = 5e-9
let tau = 1 / (2 * pi * $pair_pole)
let decay = exp(-window / tau)
let bandwidth = (1 + decay) / (4 * tau * (1 - decay))
set bandwidth = "$&bandwidth"
let bandwidth_mhz = bandwidth / 1e6
echo "noise_bandwidth_mhz = $&bandwidth_mhz"

* ---------------------------------------------------------------- quantizer noise
* Flicker below 1 kHz is left out. It moves the transition more slowly than
* any record of up to 1 ms can show.
noise v(q08,g08) vhold dec 20 1k $bandwidth 1
let quantizer_uv = 1e6 * inoise_total
set quantizer_uv = "$&quantizer_uv"

* ---------------------------------------------------------------- hold capacitance and kT/C
alter vhold acmag = 0
alter vthhold acmag = 1
ac lin 1 1meg 1meg
let hold_cap = -imag(i(vthhold)) / (2 * pi * frequency)
set hold_cap = "$&hold_cap"

* ---------------------------------------------------------------- figures
* in fractions of the nominal 24 mV LSB, whatever the corner's own span
let lsb_uv = 24e3
let hold_cap_pf = 1e12 * $hold_cap
let ktc_uv = 1e6 * sqrt(1.380649e-23 * $kelvin / $hold_cap)
let quantizer_uv = $quantizer_uv
let total_uv = sqrt(quantizer_uv^2 + ktc_uv^2)
let quantizer_lsb = quantizer_uv / lsb_uv
let ktc_lsb = ktc_uv / lsb_uv
let total_lsb = total_uv / lsb_uv
echo "hold_cap_pf = $&hold_cap_pf"
echo "noise_quantizer_uv = $&quantizer_uv"
echo "noise_ktc_uv = $&ktc_uv"
echo "noise_total_uv = $&total_uv"
echo "noise_quantizer_lsb = $&quantizer_lsb"
echo "noise_ktc_lsb = $&ktc_lsb"
echo "noise_total_lsb = $&total_lsb"
.endc

.end
