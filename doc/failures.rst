..
   ----------------------------------------------------------------
   failures.rst
   Design failures met and their fixes
   ----------------------------------------------------------------

Design failures
===============

Each note gives what failed, the cause, and the fix or the reason it is still open. The runs named
are schematic runs at the corner given.

1. Quantizer array
------------------

1.1 Transition turned back on the widest PMOS
   The sizing loop could not place transition 15. A single 16 um finger at L = 1 um gave a lower
   switching point than a 12 um one (0.741 V against 0.748 V), because one finger that wide leaves
   the range the model was fitted over. Every quantizer device is now split into fingers of at
   most 4 um (parameters ``ngn`` and ``ngp``), which made Vm rise monotonically with Wp again.

1.2 Array draw above its budget
   The array draws 57.6 uA at its peak at tt (``tiq_dc``), 37.6 uA at ss_cold and 80.7 uA at
   ff_hot, against a budget of 25 uA. Every quantizer conducts at mid-scale, and the devices that
   set a transition's sigma need about 1 um2, which fixes their current. The regulator was designed
   and checked against the real array at its greatest draw (``ldo_loop``), and the VIN power stays
   well inside its limit, so the budget was raised rather than the quantizers shrunk.

2. Track-and-hold
-----------------

2.1 Step error from quantizer kickback
   After a 0.42 to 0.78 V step the first held value was 9.6 mV low at tt and 12.7 mV at ss_cold
   (``th``), against the 6 mV of the step row. The quantizers nearest the new input are still
   slewing when the switch opens, and their gate-drain capacitance kicks charge back into the
   hold node. A 1 pF capacitor in place of the array gives 0.04 mV, which places the error in
   the array. Three sizes were tried at ss_cold, the first in a run outside sign-off and the
   others with ``signoff sim`` on the ``th`` bench.

   .. list-table::
      :header-rows: 1

      * - Hold capacitor
        - Switch width
        - Step error
        - Pedestal span
        - Result
      * - 3 pF
        - 16 um, as before
        - 7.1 mV
        - not recorded
        - tracking time constant near its budget
      * - 3 pF
        - 32 um
        - 6.2 mV
        - 1.3 mV
        - missed by 0.2 mV
      * - 4 pF
        - 48 um
        - 4.9 mV
        - 2.0 mV
        - met, kept

   A wider switch alone lowers the error too (5.2 mV with 3 pF and 64 um, outside sign-off), but
   it raises the pedestal span to 3.7 mV. With 4 pF and 48 um the step error is 3.9 mV at tt, 4.9 mV at ss_cold and
   2.9 mV at ff_hot, the tracking time constant 0.43 to 0.51 ns and the pedestal span at most
   2.5 mV. The trk drivers were doubled for the larger gate. The hold capacitor is four times the
   budgeted 1 pF, and the ain pin now carries about 4 pF.

2.2 Half-size dummies
   With dummies of half the switch width the pedestal changed by 1.6 mV over VIN at ain = 0.60 V,
   because trk and trk_b cross at mid-swing and the dummy's channel forms while the switch still
   conducts. Dummies of 0.6 of the switch width give 0.25 mV.

2.3 Clock order
   If trk_b rises 100 ps before trk falls, the pedestal span reaches 3.4 mV. The clock generator
   therefore drives trk_b from trk, so trk_b always rises after trk falls (50 ps at tt, ``clk``).

3. Clock generator
------------------

3.1 Sample delay
   The first cut took trk from the level shifter's slow pull-up side and sampled 1.18 ns after the
   clk fall at tt. The trk chain now starts from the level shifter's pull-down side. With the
   4 pF track-and-hold on trk the delay is 0.71 ns at tt, 1.12 ns at ss_cold and 0.56 ns at
   ff_hot (``clk``), over the 200 ps budget, because a thick-oxide pull-down gated from 1.08 V is
   slow. The delay is the same for every sample, so it moves the sampling instant and not the
   code. It shortens the track window at ss_cold to 3.1 ns.

3.2 Hold request polarity
   The first netlist gated the hold request with an inverted copy of clk, so the switch would have
   tracked during the wrong half cycle. The NAND now takes the clk-polarity node.

3.3 Operating point at -40 C
   A bench that starts in hold leaves the hold node tied only to gates and capacitors, and the
   operating point failed at ss_cold. Every clocked bench now starts with clk high, so the switch
   tracks at the operating point. The SAFF latches and the sense nodes still stopped the operating
   point at -40 C, so every simulation places 1 Tohm from each node to ground (``rshunt``), which
   leaks 1 pA at 1 V.

3.4 Delay resistor
   The sae-to-trk delay of the first cut used an rhigh resistor. It now uses rppd (0.5 by 33 um,
   about 17 kohm), whose sheet resistance spreads less over the kit's resistor corners.

4. Regulator
------------

4.1 First stage in triode
   Diode loads of W/L = 1/4 sat near 1.25 V, too high for inputs at 0.6 V, and the unity-gain
   frequency was 1 MHz. Wider diode loads (4/2) and a 40/1 input pair fixed it.

4.2 Offset on vreg
   The second-stage mirror saw 2.5 V on one drain and 0.8 V on its diode, which put 18 mV on vreg.
   A cascode biased from ``vcn`` brought it near 4 mV.

4.3 Load device in triode at ff_hot
   A 4/4 bias PMOS ran at 1.75 V Vsg, so the second-stage load, which has only the pass device's
   0.75 V across it, left saturation and vreg rose to 1.227 V. Wider mirrors (16/2) and load (64/2)
   fixed it.

4.4 Start-up flag stuck half way
   The flag's pull-down (2/4) could not beat its pull-up (0.3/20). The pull-down is now one full
   unit (4/2) and the pull-up 0.3/40.

4.5 Soft start not starting from zero
   An RC from vref charged while VIN was too low to drive the reset transistor, so the ramp began
   at 0.3 to 0.4 V. The ramp is now a capacitor charged from a bias mirror and reset by the
   start-up flag, and the amplifier follows the lower of vref and the ramp.

4.6 Unity-gain frequency spread
   A bias resistor on rhigh let the unity-gain frequency swing from 2.5 to 9 MHz over corners. The
   bias resistor is now rppd, with a smaller spread, and the Miller capacitor and nulling resistor
   were set to 34 um by 34 um and 7.4 kohm.

4.7 Loop bench errors
   Voltage injection alone misread the loop near crossover, and an unwrapped phase was meaningless
   where the array's current falls as vreg rises (down to -5 mS near a transition at tt). The bench
   uses Tian's method and takes the margin from the principal phase at the crossing.

5. Sense amplifiers
-------------------

5.1 Latch repeated its last decision on 10 mV
   The StrongARM's sense nodes drove the top devices of the NAND stacks, so each side's load
   depended on the held state, and that difference outweighed 10 mV. The sense nodes now drive
   the bottom devices, which gives both sides the same load in either state.

5.2 Larger devices for offset were too slow
   A 4/0.45 input pair lowered the latch sigma from 8.0 to 5.9 mV but took 1.49 ns for 20 mV at
   0.5 V common mode at ss_cold. The 2/0.45 pair was kept. Its sigma is 0.40 mV referred to ain
   through the quantizer gain, from a mismatch run outside sign-off.

6. Whole-circuit benches
------------------------

6.1 Bit order of the co-simulation vectors
   The first encoder bench read code 0 for a thermometer code of 5, because ngspice maps the
   first node of a d_cosim list to the most significant bit of the Verilog vector. The lists in
   the top netlist now run from rst_n and clk down to t01, and from dout3 down to dout0.

6.2 Power figure missing from the ramp
   The first whole-circuit ramp saved only the output bits and the supply currents, so the line
   that forms ``vin_mw`` from ``v(vin)`` failed and voided the run. ``ramp`` and ``ramp200`` now
   also save ``vin`` and ``dvdd``.
