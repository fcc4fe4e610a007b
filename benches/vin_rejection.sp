fogtiq mid-scale transition against VIN ripple
* ----------------------------------------------------------------
* vin_rejection.sp
* VIN ripple referred to the mid-scale input
* ----------------------------------------------------------------

.include ../build/spice/fogtiq_ldo.spice
.include ../build/spice/fogtiq_clk.spice
.include ../build/spice/fogtiq_th.spice
.include ../build/spice/fogtiq_tiq.spice
.include ../build/spice/fogtiq_saff.spice

* ---------------------------------------------------------------- supplies and reference
vvin    vin      0      dc {vdd} ac 0
vdvdd   dvdd     0      {dvdd}
vvss    vss      0      0
vvref   refsrc   0      0.600
rref    refsrc   vref   1k

* ---------------------------------------------------------------- clock and input
* clk is held high, so the clock generator keeps trk and E_k in track and
* the SAFF bank in reset.
vclk    clksrc   0      {dvdd}
rclk    clksrc   clk    50
vain    ainsrc   0      dc 0.60 ac 0
rain    ainsrc   ain    50

* ---------------------------------------------------------------- front end
* The blocks are wired as in fogtiq_front, except that the array's E_k gates
* reach the clock generator through a pair of resistors that the control
* section sets either to 1 ohm (E_k closed, as the generator drives them in
* track) or to 1 Tohm with a second pair tying the gates to the hold state.
* eq_b low leaves the hold-phase load off, as while the array tracks
xldo    vin  vref  vreg  vss  dvdd  dvdd  fb  fb  vss  fogtiq_ldo
xclk    clk  dvdd  sae  trk  trk_b  eq  eq_b  clk_enc  en_enc  dvdd  vin  vss  fogtiq_clk
xth     ain  hold  trk  trk_b  vin  vss  fogtiq_th
xarray  hold eqk eqk_b vreg vss q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+       g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15 fogtiq_tiq
xsaff   sae q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+       g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15
+       t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 dvdd vss fogtiq_saff

* ---------------------------------------------------------------- E_k state
rtrack    eq     eqk     1
rtrackb   eq_b   eqk_b   1
rhold     eqk    vss     1e12
rholdb    eqk_b  vin     1e12

.control
set num_threads=1

* ---------------------------------------------------------------- track, E_k closed
* The datasheet figures come from this state. trk falls and E_k opens at the
* same instant, so what the pair resolves is the balance that ripple on vreg,
* on the E_k gates (driven to VIN) and through the T/H held at that instant.
* ain is set to the level at which q08 = g08 before each pair of AC runs.
dc vain 0.45 0.75 0.5m
meas dc ain_coarse_v when v(q08)=v(g08) cross=1
let low = ain_coarse_v - 1m
let high = ain_coarse_v + 1m
dc vain $&low $&high 2u
meas dc ain_balance_v when v(q08)=v(g08) cross=1
alter vain dc = ain_balance_v

alter vvin acmag = 1
alter vain acmag = 0
ac dec 40 1k 10meg
set vin_run = $curplot
alter vvin acmag = 0
alter vain acmag = 1
ac dec 40 1k 10meg
let rejection = db(({$vin_run}.v(q08) - {$vin_run}.v(g08)) / (v(q08) - v(g08)))
let psrr = db({$vin_run}.v(vreg) / {$vin_run}.v(vin))
meas ac rejection_1k_db       find   rejection at=1e3
meas ac rejection_100k_db     find   rejection at=100e3
meas ac rejection_1m_db       find   rejection at=1e6
meas ac rejection_3m_db       find   rejection at=3e6
meas ac rejection_10m_db      find   rejection at=10e6
meas ac rejection_worst_db    max    rejection
meas ac rejection_worst_hz    max_at rejection
meas ac psrr_1k_db            find   psrr at=1e3
meas ac psrr_100k_db          find   psrr at=100e3
meas ac psrr_1m_db            find   psrr at=1e6
meas ac psrr_3m_db            find   psrr at=3e6
meas ac psrr_10m_db           find   psrr at=10e6
meas ac psrr_worst_db         max    psrr

* ---------------------------------------------------------------- track, E_k open
* The T/H still tracks, but E_k is open with its dummies on, as in hold. This
* is the state in which the DC transitions are defined, so these figures give
* the static sensitivity of transition 8 for comparison.
alter rtrack = 1e12
alter rtrackb = 1e12
alter rhold = 1
alter rholdb = 1
alter vain acmag = 0
dc vain 0.45 0.75 0.5m
meas dc ain_coarse_open_v when v(q08)=v(g08) cross=1
let low = ain_coarse_open_v - 1m
let high = ain_coarse_open_v + 1m
dc vain $&low $&high 2u
meas dc ain_balance_open_v when v(q08)=v(g08) cross=1
alter vain dc = ain_balance_open_v

alter vvin acmag = 1
alter vain acmag = 0
ac dec 40 1k 10meg
set vin_run = $curplot
alter vvin acmag = 0
alter vain acmag = 1
ac dec 40 1k 10meg
let rejection = db(({$vin_run}.v(q08) - {$vin_run}.v(g08)) / (v(q08) - v(g08)))
meas ac rejection_open_1k_db     find   rejection at=1e3
meas ac rejection_open_100k_db   find   rejection at=100e3
meas ac rejection_open_1m_db     find   rejection at=1e6
meas ac rejection_open_3m_db     find   rejection at=3e6
meas ac rejection_open_10m_db    find   rejection at=10e6
meas ac rejection_open_worst_db  max    rejection
meas ac rejection_open_worst_hz  max_at rejection
.endc

.end
