..
   ----------------------------------------------------------------
   datasheet.rst
   fogtiq flash ADC macro datasheet
   ----------------------------------------------------------------

fogtiq: 4-bit, 100 MS/s TIQ flash ADC for IHP SG13G2
=====================================================

fogtiq is an analog hard macro that digitizes the output-voltage error of a digital buck
controller. It converts ain, 0.30 to 0.90 V, to a 4-bit code at up to 100 MS/s. Its fifteen
comparators are threshold-inverter quantizers (TIQ) on a regulated 1.2 V rail, so it needs no
resistor ladder, no reference buffer and no analog comparator.

1. Design
---------

1.1 Threshold-inverter quantizers
.................................

A CMOS inverter switches where its NMOS and PMOS carry the same current. In saturation this is

.. math::

   V_M = \frac{V_{DD} - |V_{tp}| + r\,V_{tn}}{1 + r}, \qquad
   r = \sqrt{\frac{\mu_n C_{ox} W_n / L_n}{\mu_p C_{ox} W_p / L_p}}

so the switching point is set by the ratio Wn/Wp. Fifteen inverters, sized first from this equation
and then corrected in ngspice, place the transitions from 0.432 to 0.768 V in 24 mV steps about
half the rail. Each quantizer is followed by a gain inverter, and a StrongARM sense amplifier
compares the two outputs q_k and g_k on the sense-enable edge. The quantizers use long channels
(Ln = 2 um, Lp = 1 um), which keep the array's own transition sigma near 3 mV without trimming.

1.2 Adaptation to a regulated rail
..................................

The switching point follows the supply, with dV_M/dV_DD = 1/(1 + r), about 0.5 at mid-scale. Run
from the 2.5 to 3.45 V battery rail, the mid-scale transition would move by about 0.47 V, or 20
LSB, so the array runs from its own rail. An LDO on sg13_hv devices (two-stage Miller amplifier,
PMOS pass device, rhigh divider, cap_cmim decoupling) makes 1.2 V from VIN and a 0.600 V reference.
Its line regulation, 1.0 to 1.3 mV from 2.5 to 3.45 V at the crossings of ``make crossings`` on
commit 23fdc1d (``ldo_dc``, section 10.1), leaves a mid-scale shift of at most 4.04 mV over the
whole VIN range (CI run of the same commit, section 5.3), most of it from switch charge that scales
with VIN (the track-and-hold and the equalizing switches) rather than from the rail.

Temperature and process still move the threshold voltages, so they shift all transitions together
as an offset and gain error that the code widths hardly see. The mid-scale transition moves by
28.3 mV from -40 to 125 C at tt (CI run of 23fdc1d), and the full scale moves with the corner
(section 5).

The quantizers need a steady input for the whole conversion while ain keeps moving, so a
thick-oxide transmission gate on a 4 pF cap_cmim holds ain from the sampling instant until the
sense amplifiers have decided. Its gate is driven between vss and VIN through a level shifter, because at ss_cold a
thin-oxide gate driven from 1.2 V has no overdrive at mid-scale.

1.3 Balanced start of each conversion
.....................................

A quantizer carries about 1 uA and cannot slew back from the far rail within one 10 ns cycle, so
without help the array remembers the last sample. Each slot therefore has an equalizing switch E_k,
a thick-oxide NMOS (0.6/3.25 um) between q_k and g_k. While the track-and-hold tracks, E_k closes
the loop of the gain inverter around the quantizer's output, and the pair settles near its own
balance point whatever the last sample was. When E_k opens with the sample, the pair only has to
grow q_k - g_k from near zero. A transition still moves by a fraction of an LSB with the previous
samples. The switch's gate rises with trk through a PMOS bypass, so E_k closes as the track phase
starts, and falls through 5 kohm of rppd, so the pair's loop takes back the channel charge as E_k
opens. Two dummies of 0.3/2.25 um on eq_b take the rest. The sense amplifiers' reset charge lands
while E_k is closed, because sae is a pulse that ends as trk rises.

1.4 Blocks
..........

The macro is built from the blocks below. Every block is transistors except the encoder.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Block
     - View
     - Contents
   * - fogtiq_ldo
     - SPICE over xschem leaves, drawn in Magic, extracted
     - enable level shifter and power-down devices (section 3.2), constant-gm bias with start-up,
       soft start, two-stage error amplifier, 200/0.5 um PMOS pass device with gate clamp, 1.7 pF
       Miller capacitor with nulling resistor, rhigh divider, bleeder, 40 pF cap_cmim decoupling,
       and a hold-phase load switched by eq_b (section 3.1)
   * - fogtiq_th
     - xschem, drawn in Magic, extracted
     - sg13_hv transmission gate driven between vss and VIN, charge-cancelling dummy, 4 pF
       cap_cmim hold capacitor
   * - fogtiq_clk
     - xschem, drawn in Magic, extracted
     - clock input stage gated by en through a latch timed to clk, the encoder's gated clock,
       its clear en_enc and the sae pulse on dvdd, sae-to-trk delay, level shifter and trk drivers
       on VIN, E_k gate lines
   * - fogtiq_tiq
     - SPICE over xschem leaves, drawn in Magic, extracted
     - 15 slots in threshold order, each a quantizer, a gain inverter and E_k, with a dummy slot
       at each end
   * - fogtiq_saff
     - SPICE over one xschem leaf, drawn in Magic, extracted
     - 15 StrongARM latches with NAND SR latches on dvdd
   * - fogtiq_encoder
     - SystemVerilog
     - majority-of-three bubble correction, XOR encoder, output register on the fall of the
       gated clock, cleared by rst_n or en_enc low

The encoder forms c_k = maj(t_(k-1), t_k, t_(k+1)) with t_00 = 1 and t_16 = 0, then
B3 = c8, B2 = c4 ^ c8 ^ c12, B1 = B2 ^ c2 ^ c6 ^ c10 ^ c14 and
B0 = B1 ^ c1 ^ c3 ^ c5 ^ c7 ^ c9 ^ c11 ^ c13 ^ c15.

2. Pins
-------

The macro has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 58

   * - Pin
     - Direction
     - Level
     - Function
   * - vin
     - supply
     - 2.5 to 3.45 V
     - battery rail, feeds the LDO and the track-and-hold drivers
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - clock input, sense amplifiers and encoder
   * - vss
     - ground
     - 0 V
     - common ground
   * - vref
     - input
     - 0.600 V
     - LDO reference from the chip's bandgap
   * - ain
     - input
     - 0.30 to 0.90 V
     - analog input, about 4 pF while tracking
   * - clk
     - input
     - dvdd
     - sample clock, 100 MHz, 50% duty
   * - en
     - input
     - dvdd
     - high to convert; low for power-down, in which the LDO stops, the T/H tracks, the clock is
       gated off and dout reads 0. An undriven en reads low, and the LDO also stays off while dvdd
       is low (section 3.2)
   * - rst_n
     - input
     - dvdd
     - asynchronous active-low reset of the output register
   * - dout[3:0]
     - output
     - dvdd
     - output code, binary, registered on the clk fall

3. Timing
---------

The clock's falling edge sets the sampling instant, and its rising edge starts the sense
amplifiers' decision. The sequence in each 10 ns cycle is given below, with the range of the
extracted clock generator's figures, under its extracted loads, over the three sign-off corners (CI
run of commit 23fdc1d) and the crossings of ``make crossings`` on the same commit (section 10.1).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Event
     - Time
     - Note
   * - trk falls, E_k opens (sample)
     - 0.60 to 1.40 ns after the clk fall
     - the sample instant; the delay moves with the corner and is seen as a fixed input delay
   * - quantizers and gain inverters resolve
     - until sae
     - E_k open, held input on every quantizer
   * - sae rises, latches decide
     - 0.25 to 0.73 ns after the clk rise
     - decision within 0.87 ns at 313 mV, the least pair difference in use, at ss_cold
   * - trk rises, E_k closes (track)
     - 1.32 to 2.32 ns after sae
     - sae falls as trk rises, so the latches' reset charge lands while E_k is closed
   * - dout registered
     - next clk fall
     - t01..t15 stable from 3.5 ns before to 5 ns after it

A sample taken on one clk fall appears on dout after the next clk fall, a latency of one cycle.
rst_n clears dout asynchronously to 0. While rst_n is low, dout stays 0 whatever the comparators
give, and the first code after release is that of the sample taken one clk fall earlier. The
analog blocks need no reset. The LDO settles within 7 us of VIN reaching its range
(section 5.4), and the first codes before that are not valid. en low clears dout in the same way
(section 3.2).

3.1 Clock start
...............

The clock may stop at either level for any time and start again. While clk stands high the
front end tracks with every E_k closed, and while it stands low the last sample is held. The
first sample after a start is the one taken on the first clk fall, and it appears on dout after
the next clk fall, as in steady running. The table below gives the number of samples, counted
from the first clk fall, up to the last one whose code was wrong, with ain changing every sample
between the corner's code 1 and code 14 centres (``clock_start``). Every sample after that count
is valid.

.. list-table::
   :header-rows: 1

   * - Idle level before the start
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - clk high, from the operating point
     - 0
     - 0
     - 0
     - at most 4 (own row)
   * - clk low for 1 us
     - 0
     - 0
     - 0
     - at most 4 (own row)

The array draws about 420 uA from vreg with E_k closed, about 25 uA in hold, and about 240 uA on
average when clocked at tt. The regulator cannot follow a 200 uA step within a sample, so a
design without further measures lost the first samples after every start. The regulator
therefore carries a load of 21 self-biased copies of the array's gain inverter behind an
sg13_hv switch driven by eq_b (``fogtiq_ldo_balance``). It draws about 300 uA at tt while the
array holds and nothing while it tracks, so the rail's load hardly changes between track, hold
and the clocked average. The table below compares the design with and without it.

Both columns come from extracted T/H, array, SAFF bank and clock generator. The figures without
the load are from runs of ``benches/clock_start.py`` outside CI on the netlists of commit cecb908
with the load's instance removed, 32 samples after each start and ngspice's own step ceiling;
those with it are from the CI run of commit 23fdc1d. The excursion is the largest distance of vreg
from its idle value over the first 14 samples (20 without the load), and the ripple is vreg's
peak-to-peak swing within a cycle in steady running.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Samples up to the last wrong code, idle high, without / with the load
     - 4 / 0
     - 4 / 0
     - 2 / 0
   * - Samples up to the last wrong code, idle low, without / with the load
     - 4 / 0
     - 4 / 0
     - 2 / 0
   * - vreg excursion after an idle-high start, without / with the load (mV)
     - 47.9 / 7.6
     - 41.6 / 12.8
     - 47.0 / 16.3
   * - vreg excursion after an idle-low start, without / with the load (mV)
     - 45.1 / 21.2
     - 29.5 / 13.6
     - 49.9 / 19.1
   * - vreg ripple per cycle, without / with the load (mV)
     - 21.3 / 11.0
     - 12.6 / 6.6
     - 27.5 / 11.8

3.2 Power-down and wake-up
..........................

While en is low the macro draws leakage only, with VIN and dvdd present and clk running or
stopped. An enable level shifter in the regulator (``fogtiq_ldo_enable``) brings en to the VIN
domain. A thick-oxide NMOS gated by dvdd stands in series with the one gated by en, so its output
is low whenever en or dvdd is low, and it draws nothing from VIN while disabled. A 0.4/50 um
pull-down on en, gated by VIN, reads an undriven en as low; a host holding en high feeds it 1.4 to
2.1 uA. Its two phases hold vbp at VIN, so that every mirror of the bias is off, open the
start-up kick through a series device, empty the soft-start capacitor, lift the pass gate to VIN,
pull vreg, rdy and the amplifier's tail to vss, and leave the start-up node su to the bias. The
clock generator's input stage reads en low as clk idling high, so the T/H tracks with every E_k
closed and sae stays low, and the encoder's gated clock (clk_enc) stands high. en reaches that
stage through a latch that is transparent only while clk is high, so a gated phase is never cut
short, whatever the phase of clk at which en moves. en falling while clk is low lets the hold
phase finish at the next clk rise. The output register is cleared by en_enc, a clock-generator
output that falls within 0.3 ns of en and rises only at a clk rise after en has been seen high
while clk was low, half a cycle before the first capture, so dout reads 0 while en is low.

When en rises, the soft start begins from zero every time, also after an en-low pulse of 20 ns,
and vreg settles from it. The wake-up time that the datasheet gives is the rail's settling time
plus the clock-start count of section 3.1. The figures below are from the CI run of commit
23fdc1d, on the five extracted analog blocks. The rail figures come from the ``wake_up`` bench
(regulator, clock generator, T/H and array, with en rising while clk idles high, then en-low pulses
of 20 and 200 ns with clk running). Its settling is measured into 4 mV of the rail's regulated
value, which an operating point with en high in the same deck gives, and a rail whose last
microsecond before the clock starts lies outside that band fails the bench. The draws come from
the ``power_down`` bench (the whole macro with en low, clk running and ain changing every sample)
and from the ``undriven`` bench (the whole front end with dvdd at 0 V, clk at 0 V and en held at
0.6 V through 1 MOhm, as by an unpowered host's leakage). The clock generator's en edges come from
the ``en_phase`` bench (the clock generator with the extracted T/H, array and SAFF bank, en falling
and rising at eight phases of clk).

The table below gives these figures at every corner and the largest device voltages over start-up
from a 10 us VIN ramp, power-down and wake-up (``device_voltage``, the whole front end read at the
simulator's own time points, with clk running in windows of ten cycles around the end of the VIN
ramp and each en edge, and en edges in both clk phases).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Draw from VIN, en low, clk running (uA)
     - 0.001
     - -0.003
     - 0.030
     - at most 1, at tt (own row)
   * - Draw from dvdd, en low, clk running, transistors (uA)
     - -0.009
     - -0.022
     - 1.181
     - 
   * - Encoder's clocked-off draw, flow's power report (uA)
     - 0.057
     - 0.057
     - 0.057
     - 
   * - Draw from dvdd with the encoder (uA)
     - 0.048
     - 0.035
     - 1.238
     - at most 1, at tt (own row)
   * - Samples with a dout bit raised while en is low
     - 0
     - 0
     - 0
     - 0 (own row)
   * - Draw from VIN, dvdd at 0 V, en undriven (uA)
     - 0.002
     - 0.001
     - 0.031
     - at most 1, at tt (own row)
   * - Highest vreg, dvdd at 0 V, en undriven (uV)
     - 0.03
     - 0.001
     - 17
     - at most 50,000 (own row)
   * - Level of the undriven en (V)
     - 0.186
     - 0.194
     - 0.182
     - 
   * - Pulses cut short by en edges at eight phases of clk
     - 0
     - 0
     - 0
     - 0 (own row)
   * - en_enc rise before the first capture (ns)
     - 4.67
     - 4.36
     - 4.79
     - 
   * - en_enc fall after en falls (ns)
     - 0.15
     - 0.24
     - 0.11
     - 
   * - Regulated rail, operating point with en high (V)
     - 1.2013
     - 1.2001
     - 1.2015
     - 
   * - Rail settling into 4 mV of that value from en rising (us)
     - 0.86
     - 1.24
     - 2.61
     - at most 10 (own row)
   * - Settled rail against the regulated value (mV)
     - 2.59
     - 1.10
     - 0.02
     - at most 4 (own row)
   * - Clock-start count, clk idle high (samples)
     - 0
     - 0
     - 0
     - at most 4 (own row)
   * - Wake-up time, settling plus clock-start count (us)
     - 0.86
     - 1.24
     - 2.61
     - 
   * - vreg peak, wake-up and en-low pulses of 20 and 200 ns (V)
     - 1.219
     - 1.225
     - 1.215
     - at most 1.32 (own row)
   * - Largest voltage across a thin-oxide MOS (V)
     - 1.410
     - 1.353
     - 1.525
     - at most 1.32 (own row, open)
   * - Largest voltage across a thick-oxide MOS (V)
     - 3.511
     - 2.680
     - 3.647
     - at most 3.45 (own row, open)

The draws are means over 40 clock cycles. Figures within a few nA of zero, some of them negative,
are at the run's resolution. At ff_hot the leakage of the dvdd blocks reaches about 1.2 uA, which
the datasheet reports and no row binds. The encoder's clocked-off draw is the leakage column of
the flow's power report at its slow corner (125 C), the larger of its two, as a current at 1.08 V.
At tt the rail creeps on after it has settled and ends at 1.2038 V, 2.6 mV above its operating
point of 1.2013 V. The largest thin-oxide voltage lies across a sense-amplifier
latch's input device at tt and ff_hot, at the first edges after en rises, while the rail is still
down: the gain inverter's output g08 falls 0.14 to 0.2 V below vss, with the latch's node xl at or
above dvdd. At ss_cold it lies across quantizer 9's output, which the sense amplifier's reset lifts
to 1.35 V in steady conversion. The largest thick-oxide voltage lies across the array's dummy node
dga and eq_b at tt, dga 0.21 V below vss at the first edges after en rises, and across the enable
level shifter's node x at ff_hot, 0.20 V below vss as en falls. At ff_hot dvdd and VIN sit at the
ratings themselves, so any node that an edge carries past its rail exceeds them. Both
device-voltage rows stand open in ``signoff/pending`` after three design attempts (failure notes
11.11 to 11.14).

One whole-circuit run from en rising with clk running, made with ``make wake-whole`` at tt on
commit 23fdc1d with all five blocks extracted, read its first right code on sample 78, 0.785 us
after en rose, with ain alternating every sample between the code 1 and code 14 centres. The
settling-based wake-up time at tt is 0.86 us in the CI run of the same commit, so the two agree.
Codes before that sample are not valid. vreg peaked at 1.211 V in that run.

4. Operating range
------------------

The macro is specified over the range below. The sign-off corners combine its ends, and the
crossings in section 9 break those combinations.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VIN
     - 2.5 to 3.45 V
   * - dvdd
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - Sample rate
     - up to 100 MS/s (200 MS/s is a stretch goal, see section 5.5)
   * - ain
     - 0.30 to 0.90 V, full scale 0.408 to 0.792 V at tt

5. Electrical characteristics
-----------------------------

Every figure in this section comes from the ``.ci/run`` of commit 23fdc1d on a clean clone, whose
``signoff run signoff/fogtiq.toml`` simulated the whole circuit with all five analog blocks (the
regulator, the TIQ array, the track-and-hold, the SAFF bank and the clock generator) extracted from
their layouts (capacitance only). The plots are drawn by ``python/fogtiq/plots.py`` from the
records of that run. Its full table is the README's results table. The
corners are tt (27 C, VIN 3.3 V, dvdd 1.2 V), ss_cold (-40 C, VIN 2.5 V, dvdd 1.08 V, worst-case
passives) and ff_hot (125 C, VIN 3.45 V, dvdd 1.32 V, best-case passives).

5.1 Static linearity
....................

The whole circuit converts a 320-cycle ramp from 0.30 to 0.90 V, driven through 50 ohm at
100 MS/s with 100 ps clock edges, with the encoder co-simulated. DNL and endpoint INL use the
endpoint code width as the LSB. The table gives the largest magnitudes. The figures are without
device mismatch, which moves each code edge by the transition sigma of section 5.3.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - DNL (LSB)
     - 0.129
     - 0.125
     - 0.124
     - within 0.5
   * - Endpoint INL (LSB)
     - 0.172
     - 0.111
     - 0.197
     - within 0.75
   * - Missing codes
     - 0
     - 0
     - 0
     - 0

.. figure:: plots/fogtiq_linearity.png

   DNL and INL of the whole circuit at the three corners, CI run of 23fdc1d, five blocks extracted.

5.2 Transitions
...............

The transitions below are those of the model at each corner, which the model bench takes from the
clocked track-and-hold, extracted array and sense amplifiers on an ideal rail, and shifts to the
rail that the LDO gives under the clocked array. They agree with the whole transistor front end
within the figure in the last line, which is one step of the 1.88 mV ramp or less.

The table gives each transition in mV at the rail that the LDO gives at that corner.

.. list-table::
   :header-rows: 1

   * - k
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 1
     - 421.7
     - 448.5
     - 397.5
   * - 2
     - 444.2
     - 466.4
     - 427.2
   * - 3
     - 470.6
     - 487.4
     - 464.2
   * - 4
     - 495.2
     - 506.8
     - 498.4
   * - 5
     - 521.5
     - 524.8
     - 535.8
   * - 6
     - 544.5
     - 543.8
     - 566.1
   * - 7
     - 567.5
     - 562.8
     - 595.7
   * - 8
     - 592.2
     - 582.1
     - 626.7
   * - 9
     - 617.0
     - 601.3
     - 661.4
   * - 10
     - 643.2
     - 620.4
     - 695.6
   * - 11
     - 668.0
     - 638.8
     - 729.1
   * - 12
     - 695.1
     - 658.0
     - 765.9
   * - 13
     - 720.8
     - 676.6
     - 799.3
   * - 14
     - 745.3
     - 695.1
     - 834.1
   * - 15
     - 772.2
     - 714.7
     - 866.8
   * - LSB (mV)
     - 25.03
     - 19.01
     - 33.52
   * - Full scale (mV)
     - 397 to 797
     - 430 to 734
     - 364 to 900
   * - Largest distance from the front end (mV)
     - 1.9
     - 1.9
     - 1.9

The array's DC transfer on an ideal 1.2 V rail with E_k open is shown below. Its DC DNL is at most
0.15 LSB over the three corners (0.05 at tt, 0.15 at ss_cold, 0.07 at ff_hot) (``signoff run signoff/fogtiq_tiq.toml``, same CI run).

.. figure:: plots/fogtiq_tiq_transfer.png

   q01 to q15 of the extracted array against the hold node, tt, CI run of 23fdc1d.

5.3 Transition shifts and matching
..................................

The mid-scale transition is measured on the clocked front end on a slow ramp of 2 LSB either side
of mid-scale. Its sigma comes from a fixed-seed DC mismatch run of the extracted array, 30 samples
at tt. The regulator's own mismatch is not in this figure. It moves every transition with the rail,
by s_k of section 8 times the rail's error.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Mid-scale shift, VIN 2.5 to 3.45 V (mV)
     - 2.70
     - 4.04
     - 0.00
     - at most 8
   * - Mid-scale shift, -40 to 125 C at VIN 3.3 V (mV)
     - 28.31
     - not run
     - not run
     - at most 64, at tt
   * - Transition sigma, largest of the 15 (mV)
     - 3.17 (transition 2)
     - not run
     - not run
     - at most 6

The VIN figures are resolved to one step of the slow ramp, so 0.00 at ff_hot means that the
transition moved by less than that step. The sigma of every transition lies between 1.45 and
3.17 mV.

5.4 Supply, power and regulator
...............................

The regulator's figures are below. The draw from VIN and dvdd is the mean over the 100 MS/s ramp.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Power from VIN over the ramp (mW)
     - 3.51
     - 1.72
     - 5.07
     - at most 4, at tt
   * - Power from dvdd over the ramp (mW)
     - 0.147
     - 0.117
     - 0.193
     -
   * - Phase margin, least and greatest draw (degrees)
     - 66.3, 82.2
     - 68.3, 86.5
     - 63.7, 76.1
     - at least 45
   * - Unity-gain frequency, least and greatest draw (MHz)
     - 6.27, 5.90
     - 5.84, 5.80
     - 6.80, 6.10
     -
   * - Array draw with E_k closed, largest (uA)
     - 449
     - 353
     - 479
     -
   * - Start-up settling into 1.17 to 1.23 V (us)
     - 5.30
     - 6.91
     - 4.68
     - at most 20
   * - Start-up peak of vreg (V)
     - 1.210
     - 1.208
     - 1.209
     - at most 1.32
   * - Largest Vsg of the pass device during start-up (V)
     - 0.94
     - 0.99
     - 0.88
     -

The power limit applies at tt. At ff_hot and VIN 3.45 V the macro draws more, since the
quiescent currents grow with the supply and the array's draw grows with the faster devices.

.. figure:: plots/fogtiq_ldo_loop.png

   Loop gain of the extracted regulator at least and greatest array draw, three corners, CI run of 23fdc1d.

.. figure:: plots/fogtiq_ldo_startup.png

   vreg of the extracted regulator during a 10 us VIN ramp from 0 V, three corners, CI run of 23fdc1d.

5.5 Dynamic performance
.......................

SNDR and ENOB are those of the model for a 1.000977 MHz sine (41 cycles in 4096 samples at
100 MS/s), 0.5 dB below the corner's own full scale (16 LSB of its transitions) and centred on it.
A record of 4096 samples is too long for a transistor run, so these figures come from the model.
The steps figure counts the samples of a whole-circuit run whose code differs from the code of
the same level held, with levels at the corner's code centres that change every sample by up to
full scale and by one LSB about mid-scale, in both directions.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - SNDR, 1 MHz sine (dB)
     - 25.64
     - 25.85
     - 25.64
     - model
   * - ENOB, 1 MHz sine (bit)
     - 3.967
     - 4.002
     - 3.967
     - model
   * - Wrong codes of the steps run, 88 scored samples
     - 0
     - 0
     - 0
     - whole circuit, extracted T/H, array, SAFF bank and clock generator

An ideal 4-bit quantizer gives 25.9 dB for the same sine. At 200 MS/s, a stretch goal judged at
ss_cold only, the whole circuit gave no missing code on the ramp but a DNL of 0.76 LSB, and the
steps run read 36 of 88 codes wrong, because the equalizing switches have less than half of the
time to balance the pairs that they have at 100 MS/s.


6. Rejection of VIN ripple
--------------------------

The macro sits beside a buck converter whose switching ripple reaches VIN. ``vin_rejection`` is a
small-signal bench of the LDO, the track-and-hold while tracking and the extracted array, with
ain at the balance point of slot 8. It refers a ripple on VIN to the input of the mid-scale
transition, as the ratio of the pair's response to VIN and to ain, with E_k closed as at the
sampling instant. The table gives that rejection and the LDO's own PSRR, from
``make datasheet-benches`` on commit 23fdc1d, all five blocks extracted.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Rejection, tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
     - LDO PSRR, tt (dB)
   * - 1 kHz
     - -64.9
     - -62.7
     - -63.1
     - -60.2
   * - 100 kHz
     - -40.4
     - -39.7
     - -41.1
     - -35.8
   * - 1 MHz
     - -21.0
     - -20.3
     - -21.6
     - -16.4
   * - 3 MHz
     - -13.2
     - -13.1
     - -13.5
     - -8.7
   * - 10 MHz
     - -8.5
     - -9.2
     - -7.4
     - -4.0

The rejection falls by about 20 dB a decade above 100 kHz, where the LDO's loop gain runs out, and
the 40 pF decoupling alone holds the rail at 10 MHz. A 10 mV ripple at 10 MHz on VIN moves the
mid-scale transition by about 4.3 mV (0.18 of a 24 mV LSB) at ff_hot, and a 10 mV ripple at 1 MHz by less than 1 mV. With
E_k open, as in hold, the figures are within 1.5 dB of these.

7. Noise
--------

ngspice devices are silent in transient, so the noise below is an estimate from ``.noise``
(``tiq_noise``, same run). Slot 8 of the extracted array sits at its balance point on an ideal
1.2 V rail with E_k open, and the output noise of q08 - g08 is referred to the hold node. The
pair acts as an integrator over the 5 ns from E_k opening to sae (its own pole lies near 1 MHz),
which gives a noise bandwidth of about 100 MHz. kT/C of the hold capacitor is added by formula,
with the capacitance taken from an AC run of the hold node, because the switch is kept out of the
``.noise`` path. Noise sampled onto q_k and g_k as E_k opens, flicker noise below 1 kHz and the
sense amplifiers' noise are not included.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Quantizer, input-referred (uV rms)
     - 235
     - 211
     - 286
   * - kT/C of the hold capacitor (uV rms)
     - 32
     - 27
     - 38
   * - Total (uV rms)
     - 238
     - 213
     - 288
   * - Total (LSB of 24 mV)
     - 0.010
     - 0.009
     - 0.012

Noise is two orders of magnitude below the transition sigma from mismatch (section 5.3), so a
code edge is as sharp as the ramp benches can resolve.

8. Model
--------

``model/fogtiq_model.sv`` is a real-number SystemVerilog model with the RTL encoder inside it. It
holds ain at the clk fall, compares it against the transition table T_k + s_k (vreg - 1.2 V), gives
the thermometer code one array delay later, and registers the code on the next clk fall, as the
circuit does. The model bench writes its parameters at each corner from block runs: T_k from a clocked run
of the track-and-hold, the extracted array and the sense amplifiers on an ideal 1.2 V rail (61
samples, 10 mV apart), s_k from DC sweeps of the extracted array at 1.17 V against 1.2 V (0.5 mV steps), the
rail from 30 cycles of the whole front end under the clocked array (its mean while the pairs
resolve, over the last 20), and the delay from the sampling edge to the latest t_k edge. The model's agreement comes from a
clocked run of the whole front end that the table is not taken from, on the grid points of a
320-point ramp from 0.30 to 0.90 V within two points of each model transition. The parameters at
each corner, from the CI run of commit 23fdc1d, are given below.

.. list-table::
   :header-rows: 1

   * - k
     - T_k, tt (mV)
     - s_k, tt
     - T_k, ss_cold (mV)
     - s_k, ss_cold
     - T_k, ff_hot (mV)
     - s_k, ff_hot
   * - 1
     - 421.9
     - 0.34
     - 448.8
     - 0.34
     - 397.5
     - 0.35
   * - 2
     - 444.4
     - 0.37
     - 466.7
     - 0.37
     - 427.2
     - 0.38
   * - 3
     - 470.8
     - 0.41
     - 487.7
     - 0.40
     - 464.2
     - 0.42
   * - 4
     - 495.4
     - 0.44
     - 507.1
     - 0.43
     - 498.4
     - 0.46
   * - 5
     - 521.7
     - 0.47
     - 525.2
     - 0.46
     - 535.9
     - 0.50
   * - 6
     - 544.7
     - 0.51
     - 544.2
     - 0.50
     - 566.2
     - 0.53
   * - 7
     - 567.7
     - 0.55
     - 563.2
     - 0.53
     - 595.8
     - 0.57
   * - 8
     - 592.5
     - 0.58
     - 582.6
     - 0.58
     - 626.8
     - 0.61
   * - 9
     - 617.2
     - 0.62
     - 601.8
     - 0.61
     - 661.5
     - 0.65
   * - 10
     - 643.5
     - 0.65
     - 620.9
     - 0.65
     - 695.7
     - 0.68
   * - 11
     - 668.3
     - 0.68
     - 639.4
     - 0.68
     - 729.2
     - 0.71
   * - 12
     - 695.5
     - 0.72
     - 658.5
     - 0.70
     - 766.0
     - 0.74
   * - 13
     - 721.1
     - 0.75
     - 677.1
     - 0.75
     - 799.4
     - 0.77
   * - 14
     - 745.6
     - 0.78
     - 695.7
     - 0.78
     - 834.3
     - 0.80
   * - 15
     - 772.6
     - 0.82
     - 715.4
     - 0.80
     - 866.9
     - 0.83

s_k grows from about 0.34 at the first transition to 0.83 at the last, as the switching-point
equation of section 1.1 predicts for a ratio r that falls with k. The rail is the mean of vreg while
the pairs resolve. The LDO's ripple under the clocked array is 8.2 mV peak to peak at tt, 4.4 mV at
ss_cold and 8.3 mV at ff_hot with the hold-phase load of section 3.1, and vreg at the
sampling instants lies 2 to 5 mV higher than that mean (failure note 8.1). The model's SNDR and ENOB are given in section 5.5.

The quantizer-width planted fault (section 10) also moves the model. With it applied, a run of the
model bench outside CI (``signoff sim signoff/fogtiq.toml model --corner tt`` on commit d44c653 with
``tests/faults/quantizer_width_slip.patch`` applied and the array rebuilt) gave the table and
figures below at tt, beside those of the clean design from the CI run current when it was made;
neither column has been rerun on commit 23fdc1d.

.. list-table::
   :header-rows: 1

   * - k
     - T_k, clean (mV)
     - T_k, width slip (mV)
   * - 1
     - 420.6
     - 418.0
   * - 2
     - 443.3
     - 440.6
   * - 3
     - 469.8
     - 467.4
   * - 4
     - 495.0
     - 492.8
   * - 5
     - 520.9
     - 692.5
   * - 6
     - 544.4
     - 541.8
   * - 7
     - 567.5
     - 565.3
   * - 8
     - 591.6
     - 589.6
   * - 9
     - 617.2
     - 615.7
   * - 10
     - 643.3
     - 642.0
   * - 11
     - 668.9
     - 668.2
   * - 12
     - 695.9
     - 695.3
   * - 13
     - 721.3
     - 720.8
   * - 14
     - 746.5
     - 746.0
   * - 15
     - 772.3
     - 772.0
   * - SNDR (dB)
     - 25.68
     - 23.04
   * - ENOB (bit)
     - 3.97
     - 3.53

The slip moves transition 5 from 521 to 693 mV, above transitions 6 to 12, so every input between
transition 6 and the new transition 5 gives a bubble at slot 5. The encoder's majority vote
corrects those inputs to their right codes, but code 5 disappears and code 4 widens to about two
LSB. The model's agreement figure reads 150 mV with the slip, because its transition 5 is taken
from its own code, which jumps from 4 to 6 as slot 6 trips. In CI the fault is caught by the
array's DC DNL row.

9. Layout
---------

Every analog block is drawn, each by a Magic script in ``layout/`` that reads its device sizes
from the block's netlist and shares its painting procs through ``layout/paint.tcl``. Every pin is
labelled on metal at the cell's edge.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Layout
   * - fogtiq_tiq
     - Slots in one row in threshold order, each with its quantizer, gain inverter and E_k, a dummy
       slot at each end, vreg and vss straps along the row, and substrate and well ties in every
       slot. The q_k and g_k pins are Metal2 stubs on the bottom edge at a pitch of 11.59 um.
   * - fogtiq_th
     - The NMOS switch and its dummy, and the PMOS switch and its dummy, each mirrored about one
       hold axis, under the hold capacitor. trk and trk_b run between the two rows, ain crosses
       them once at the left edge, and hold never crosses them. The capacitor's top plate
       (TopMetal1) is hold and its bottom plate (Metal5) is tied to vss.
   * - fogtiq_saff
     - 15 latches at the array's slot pitch, each mirrored about its slot's centre line, with its
       input pair straight under the q_k and g_k stubs of its top edge. sae runs on Metal3 below
       the input pairs, never beside q_k or g_k. The bank's origin sits one slot (11.59 um) right
       of the array's.
   * - fogtiq_clk
     - LV devices on dvdd to the west, HV devices on VIN to the east, their wells 2.5 um apart.
       The sae-to-trk delay resistor and its cap_cmim sit at the west end, the E_k gate resistors
       at the east end beside the trk, trk_b, eq and eq_b pins, which face the T/H and the
       array's line ends.
   * - fogtiq_ldo
     - Devices in one row of columns from the enable level shifter in the west through the bias,
       soft start and amplifier to the pass device, with the 40 pF decoupling, the Miller and the
       soft-start capacitors as cap_cmim in two rows above. The pass device's 20 fingers have
       their gates contacted at both ends. The amplifier's three inputs (vref, vramp, vfb) are
       interleaved in finger pairs about one centre, and the divider's two legs are equal rhigh
       units interleaved between a dummy unit at each end. vtap and vfb are separate pins, joined
       by the strap ldo_fb in the front end.

Each block has its own configuration in ``signoff/``, whose run gave the figures below in the
CI run of commit 23fdc1d.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 24 10 10 10 10

   * - Block
     - Size (um)
     - Wiring (fF)
     - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - fogtiq_tiq
     - 198.2 by 14.1, 2,798 um2
     - 188
     - DC DNL on an ideal 1.2 V rail, E_k open (LSB)
     - 0.053
     - 0.153
     - 0.069
     - at most 0.5
   * - fogtiq_th
     - 55.9 by 53.8, 3,007 um2
     - 47
     - Held-value error after a 0.36 V step, with the extracted array (mV)
     - 0.071
     - 0.290
     - 0.129
     - at most 6
   * - fogtiq_saff
     - 175.1 by 19.2, 3,370 um2
     - 297
     - Decision time at 313 mV, the least pair difference of an input 0.5 mV from a transition (ns)
     - 0.556
     - 0.871
     - 0.417
     - at most 1
   * - fogtiq_clk
     - 143.6 by 23.3, 3,345 um2
     - 216
     - sae rise to trk rise, with the extracted T/H, array and SAFF bank (ns)
     - 1.613
     - 2.324
     - 1.324
     - at least 1.2
   * - fogtiq_ldo
     - 406.4 by 132.6, 53,887 um2
     - 820
     - Phase margin at the array's least and greatest draw, with the extracted array (degrees)
     - 66.3, 82.2
     - 68.3, 86.5
     - 63.7, 76.1
     - at least 45

Every block had zero DRC errors in the kit's KLayout deck (density and antenna rules not run on
the blocks), matched its schematic in LVS, and caught its planted faults (section 10.2).

The array's two kit rules were measured on its GDS by ``layout/kit_rules.py``: the largest
distance from N+ outside a well to a substrate tie is 4.7 um (LU.b, at most 20 um), and the
smallest space beside a wide Metal1 line is 0.85 um (at least 0.22 um). No line on Metal2 to
TopMetal2 is wide enough for the wide-line rules.

.. figure:: plots/fogtiq_tiq_layout.png

   The drawn array, as written by ``layout/fogtiq_tiq.tcl``.

.. figure:: plots/fogtiq_th_layout.png

   The track-and-hold, as written by ``layout/fogtiq_th.tcl``.

.. figure:: plots/fogtiq_saff_layout.png

   The SAFF bank, as written by ``layout/fogtiq_saff.tcl``.

.. figure:: plots/fogtiq_clk_layout.png

   The clock generator, as written by ``layout/fogtiq_clk.tcl``.

.. figure:: plots/fogtiq_ldo_layout.png

   The regulator, as written by ``layout/fogtiq_ldo.tcl``.

10. Verification
----------------

10.1 Crossings
..............

Each block's shortest bench also ran once, outside CI, at the crossings of the specification's
ranges: fast and hot at VIN 2.5 V and dvdd 1.08 V, and slow devices with best-case passives and
fast devices with worst-case passives. The slow and cold crossing is the ss_cold corner itself.
The run of commit 23fdc1d, with all five blocks extracted, met every row that those benches carry
except the 10 mV cases of the sense-amplifier bench, which the drawn bank did not resolve (an
offset above 10 mV, against the 313 mV that the converter gives it, failure note 9.6). The steps
bench read no wrong code at the fast and hot crossing with low supply. The track-and-hold's
pedestal span reached 13.6 mV, a smooth function of ain that appears as gain error. The results
are in ``doc/crossings.rst``.

10.2 Planted faults
...................

Eight faults, each a patch that a designer could plausibly make, are planted in a copy of the
project by the sign-off run, which must then fail the check named below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - Miller capacitor
     - the LDO's compensation capacitor a decade too small, in netlist and layout
     - the phase-margin rows of ``signoff/fogtiq.toml`` and ``signoff/fogtiq_ldo.toml``, on the
       extracted regulator
   * - Kick gate
     - the device that cuts the bias's start-up kick in power-down (M13) gated by su, the kick's
       own gate, instead of en_v, in netlist and layout, so start-up still works but the kick pulls
       vbp down while en is low
     - the VIN power-down row
   * - Quantizer width
     - a digit slip in one PMOS width of the size table (10.35 for 1.035 um), in netlist and layout
     - the array's DC DNL row of ``signoff/fogtiq_tiq.toml``
   * - Layout order
     - two quantizers' devices drawn in each other's slots under fixed slot labels
     - LVS of fogtiq_tiq
   * - Encoder term
     - c6 dropped from the B1 XOR chain
     - the self-checking encoder testbench
   * - T/H switch width
     - the T/H's NMOS switch entered at a quarter of its width (12 for 48 um), in netlist and
       layout
     - the held-value row of ``signoff/fogtiq_th.toml``
   * - SAFF output gap
     - the gap between the output stage's PMOS and NMOS rows typed as 32.0 for 3.2 um in the
       layout script, which LVS does not see
     - the decision-time row of ``signoff/fogtiq_saff.toml``
   * - Delay resistor
     - the sae-to-trk delay resistor entered with the 10 um of the E_k gate resistors, in netlist
       and layout
     - the sae-to-trk row of ``signoff/fogtiq_clk.toml``

In the CI run of commit 23fdc1d the sign-off run of each of the six configurations planted its
faults and caught each of them (the faults check of every configuration passed).

10.3 Logic
..........

The encoder's self-checking testbench runs the model on ramps at three rails, a full-scale sine,
each pair of adjacent transitions swapped and every single-bit bubble of every clean code, and
computes its expected code as a count, never through the RTL. The Icarus reset test checks that
dout is known while and after reset with t unknown, all 0, all 1 and a thermometer code. The
encoder goes through the kit's stock OpenROAD flow for sg13g2_stdcell at a 10 ns period with a 5%
derate, timed at the slow and fast library corners.

The logic figures of the same run are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Failed checks of the encoder testbench (of 5759)
     - 0
     - 0
   * - Unknown outputs in the reset test (166 probes)
     - 0
     - 0
   * - Setup and hold slack, slow corner (ns)
     - 1.75, 0.83
     - at least 0
   * - Setup and hold slack, fast corner (ns)
     - 2.38, 0.15
     - at least 0
   * - Routing violations
     - 0
     - 0

The flow's constraints give t an input delay of 6.5 ns after the sampling clk fall (5 ns at least),
rst_n and en 2 ns after the clk rise, and dout an output delay of 5 ns against the clk fall, which
leaves the host half a cycle. The rst_n, en and dout budgets are assumptions about the host, which
must meet them. The encoder is clocked from the clock generator's gated clock, which follows clk
within two gate delays while en is high.

10.4 Rows not met
.................

Every binding row of the specification was met at every corner in the CI run of commit 23fdc1d,
with all five analog blocks extracted. ``signoff/pending`` lists the items that are not met, each
with its figure. The two device-voltage rows are missed on the bench that reads every node at the
simulator's own time points with clk running around each edge: 1.525 V across a thin-oxide device
and 3.647 V across a thick-oxide one at ff_hot, where dvdd and VIN sit at the ratings themselves,
and 1.410 and 3.511 V at tt (section 3.2), after three design attempts on that bench (failure notes
11.11 to 11.14). The CI time budget is missed (269 CPU minutes against 200, failure note 11.15);
no figure of the macro depends on it. Two stretch rows, which gate nothing, were missed at 200 MS/s
and ss_cold: the ramp's DNL (0.76 LSB against 0.5) and the steps run (36 wrong codes against 0,
failure note 9.7). The sense-amplifier bench's 10 mV cases were not resolved by the drawn bank at
the crossings (failure note 9.6). Two budgets of the design plan are missed: the track-and-hold's
pedestal span over full scale (14.6 mV at tt against 3 mV) and the sample delay after the clk fall
(up to 1.4 ns against 0.2 ns, a fixed input delay to the user). The linearity with 100 mV of
3.1 MHz ripple on VIN (DNL 0.867 and INL 0.678 LSB at tt, a whole-circuit run on commit 8a925bc)
misses the specification's limits, since the regulator does not yet hold its rail against ripple
above its loop's bandwidth. None of the others moves a row of the specification out of its limit.
