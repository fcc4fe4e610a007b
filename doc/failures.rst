..
   ----------------------------------------------------------------
   failures.rst
   Design failures met and their fixes
   ----------------------------------------------------------------

Design failures
===============

Each note gives what failed, the cause, and the fix or the reason it is still open. The runs named
are at the corner given. They simulate each analog block's schematic until that block was drawn
(the array in section 7, the T/H, SAFF bank and clock generator in section 9, the regulator in
section 10), and its extracted layout from then on.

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

1.3 The converter remembered the last sample
   With ain stepping between code centres every sample, the whole circuit at tt gave 0 14 3 14 4
   12 where 0 15 0 15 1 14 was expected. A quantizer carries about 1 uA and slews about 15 mV/ns,
   so it cannot come back from the far rail within one cycle, and the slow ramp never shows it.
   Each slot now has an equalizing switch E_k (``fogtiq_tiq_eq``) that ties q_k to g_k while the
   track-and-hold tracks, so every pair starts its conversion from its own transition point.

1.4 Charge of the equalizing switch
   The first switches tried were run at tt on an ideal 1.2 V rail with the clock generator, the
   track-and-hold and the SAFF bank, in runs outside sign-off. The clocked transitions were taken
   from a 200-sample ramp from 0.40 to 0.80 V (2 mV a sample). The channel charge that the switch
   leaves on q_k as it opens acts as an input offset of about Q / (gm t), so it differs from slot
   to slot with each quantizer's gm.

   .. list-table::
      :header-rows: 1

      * - E_k
        - Clocked transitions against target
        - Largest clocked DNL
      * - thick-oxide NMOS 0.3/6.5 um alone, edges slowed
        - -48 to -2 mV
        - not measured, transition 1 below the ramp
      * - NMOS 0.6/6.5 um with half-area dummies, trk edges
        - +9 to +16 mV
        - 0.15 LSB
      * - 36 um rhigh in series with a 0.6/0.45 um switch and a dummy
        - +12 to +26 mV
        - 0.30 LSB
      * - NMOS 0.6/6.5 um with half-area dummies, gates through 5 kohm of rppd
        - -3 to +4 mV
        - 0.09 LSB
      * - NMOS 0.3/6.5 um with 0.3/3.25 um dummies, gates through 5 kohm of rppd
        - +1 to +6 mV
        - 0.08 LSB

   The switch and its dummies now take their gates from eq and eq_b, which the clock generator
   derives from trk and trk_b through rppd resistors. The slower edge lets the pair's own loop take
   back most of the channel charge while the switch still conducts, and the dummies take the rest.
   The last row was kept first, since its 100 kohm (at VIN 3.3 V) bounds the array's draw while
   E_k is closed. The ss_cold corner and the VIN row then set the final sizes, a 0.6/6.5 um switch
   with 0.3/4.5 um dummies (1.5 and 1.6 below).

1.5 Equalizing switch against VIN
   With the switch at 0.6/6.5 um and half-area dummies (0.3/6.5 um), ``midscale_vin`` gave
   15.2 mV at tt, 10.1 mV at ss_cold and 9.1 mV at ff_hot on the extracted array, against the
   8 mV of the row, which the first cut had met with 2.0 mV. The switch's channel charge and the
   dummies' both scale with VIN, and with the slowed gate edge the pair's loop already returns
   part of the switch's charge, so half-area dummies over-cancel and the residue grows with VIN.
   At tt, 0.3/3.25 um dummies moved transition 8 below the bench's range (under-cancelled), and
   0.3/4.5 um dummies gave 4.0 mV, so 0.3/4.5 um was kept.

1.6 Memory left at ss_cold
   At ss_cold and VIN 2.5 V the switch is about 2.7 times more resistive than at tt, and a
   quantizer left at a rail by the last sample did not reach its balance point in the 3.1 ns
   track window. The steps bench read one or two codes high after full-scale steps down. Four
   changes were tried with ``steps`` at ss_cold, on the schematic array and code centres from the
   clocked transitions: the switch widened to 0.6 um (20 wrong codes), the sae-to-trk delay
   resistor cut from 33 to 18 um of rppd to lengthen the track window to 3.7 ns (10), both (1),
   and both with smaller gain inverters (11). Both changes were kept. A shorter E_k gate resistor
   (5 um in place of 10 um) gave 6 wrong codes and was not kept.

   A transient of the front end at ss_cold with ain alternating between code 15 and code 1 then
   showed the cause. eq rose through its 5 kohm of rppd into the 17 switch gates, and the
   switches conducted only in the last 2 ns of the track window. A PMOS from trk to eq, gated by
   trk_1, now lets eq rise with trk, while the rppd alone still sets the slow opening edge. The
   ``steps`` run at ss_cold then read 2 wrong codes (code 1 read 0 after steps down). In the same
   transient q01 - g01 at the sampling instant still differed by 170 mV between the alternating and
   the held input, because the 120 kohm switch could not pull q01 up from ground in time. The switch
   was then shortened from 0.6/6.5 to 0.6/3.25 um and its dummies from 0.3/4.5 to 0.3/2.25 um, which
   halves both its resistance and its channel charge (0.6/4.5 um left 30 mV). q01 - g01 then differed
   by 2 mV, and ``steps`` at ss_cold read no wrong code (``signoff sim`` on the extracted array).
   The array's draw with E_k closed grew from 342 to 449 uA at tt, and ``midscale_vin`` moved to at
   most 4.0 mV (ss_cold).

1.7 Coupling from the E_k gate lines in the drawn array
   On the first extracted array the steps bench read codes wrong at tt (6 of 88) and the clocked
   DNL reached 0.4 LSB at ss_cold, while the schematic array was clean. Extraction showed 2.3 fF
   from eq_b to every q_k and g_k, against 0.3 to 0.4 fF from eq. Each dummy's Metal1 link ran
   over its own eq_b gate, and the q and g lines crossed the dummy gates. The dummies now stand
   beside the q and g lines with both ends reached from outside the gate, the switch's gate
   contact is short, and the eq bus sits away from the contact columns. The coupling is now
   0.10 to 0.13 fF on each pair, and steps at tt read no wrong code.

1.8 Pedestal span with E_k on the array
   With E_k in the array, the pedestal of ``th`` at ain = 0.90 V went from -0.9 mV to -9.0 mV
   at tt, and the span over full scale from 2.5 mV to 8.6 mV (CI run of f38bc7c), over
   the 3 mV budget. When E_k opens, the quantizers above the input leave the middle voltages where
   E_k held them and snap to a rail, and their gate-drain capacitance kicks the hold node by an
   amount that depends on how many slots lie on each side of the input. It is a smooth function of
   ain and shows up as gain error and INL, not as memory. The ramp's INL stays at most 0.24 LSB and
   ``midscale_vin`` is met, so the budget is left missed and recorded here. With the shorter switch
   of note 1.6 the span grew to 14.7 mV at tt, 11.3 mV at ss_cold and 14.4 mV at ff_hot (``th`` in
   the CI run of a885564), since the pairs leave a lower-resistance balance. The mid-scale rows were
   met on that run, and the ramp rows on the CI run of 3570036 (INL at most 0.20 LSB).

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

3.5 Latch reset next to the sampling instant
   sae was a buffered clk, so every StrongARM released its reset charge onto q_k and g_k 50 to
   150 ps before the sample, with a skew that moved with VIN. sae is now a pulse that ends as
   clk_late rises, just before trk, so the reset lands while E_k closes and absorbs it.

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

6.3 Time reversal in the co-simulation
   Whole-circuit runs printed ``time reversal in Icarus Shim VPI`` (ff_hot at VIN 2.5 V with ain
   stepping every sample, at 210 ns, and the steps bench at tt), which voids the run. The
   co-simulation is run up to an input event one adc_bridge read delay (10 ps) past the last
   accepted analog point. When a falling clk edge changes dout, d_cosim cuts the analog step back,
   and ngspice can reject the retry and land up to 10 ps behind Icarus, beyond the shim's one-tick
   (1 ps) tolerance. The read delay is now 1 ps, so ngspice can never fall back more than one tick
   behind Icarus. The ramp at ff_hot and VIN 2.5 V gave the same 320 codes before and after.

6.4 Operating point and co-simulation in one deck
   The first steps deck ran a DC sweep of the front end to find the corner's code centres and then
   the transient. The co-simulated encoder cannot be started twice (``This VVP simulation has
   already run``), so the transient ran without it. The steps bench is now a command
   (``benches/steps.py``) that runs the DC sweep as a deck of its own, without the encoder, and
   then the steps deck with the centres written in. Its first version also left ``$ROOT`` in the
   macro's co-simulation path, which only signoff's deck benches fill in, and the encoder saw no
   ports. The command now writes the macro with the path filled in.

6.5 Steps scored from the operating point
   The first steps run at tt read 14 for code 15 and 13 for code 14 on the two first full-scale
   steps, and every later step was right. The operating point has every E_k closed, and once the
   clock runs the array's draw alternates between about 190 uA in track and 50 uA in hold, so vreg
   rose by 25 mV over the first cycles before the regulator settled to its clocked steady state.
   The bench now begins with sixteen full-scale steps that are not scored.

6.6 Plot names in the loop bench
   ngspice numbers its plots with one count for every analysis, so after the DC sweeps for the
   greatest draw, the loop bench's ``ac1`` to ``ac4`` pointed at the wrong runs. Each AC run is now
   named after ``$curplot``, and the sweep figures are kept in variables.

6.7 Ramp time-out in CI
   The ``.ci/run`` of commit a885564 failed because the 100 MS/s ramp had not finished at any
   corner after its 40-minute time-out. The ramps of ``signoff sim`` at ss_cold and ff_hot on this
   design had taken 37 minutes beside other work, against 15 to 20 minutes for the design of commit
   f38bc7c, and the model bench added three long runs of two ngspice processes each, so the machine
   was loaded well beyond its 8 cores. The cause of the slower ramp was not looked into.
   The time-outs of the long benches were raised (ramp, ramp200 and model to 120 minutes, steps to
   60, the mid-scale benches to 40). They bound a hung run and judge nothing.

6.8 Wrong codes after the clock starts
   The first ``clock_start`` runs, on commit 26f623b with the T/H, SAFF bank and clock generator
   still schematics, read wrong codes on samples 1 and 3 after clk had idled high and on samples 0 to 3
   after clk had stood low for 1 us, at tt and at ss_cold. The array draws about 420 uA with E_k
   closed (clk high), 25 uA in hold (clk low) and 240 uA on average when clocked at tt, and the
   regulator, with a unity-gain frequency near 6 MHz, cannot follow a step of 200 uA within a
   sample. vreg rose by 46 mV or fell by 47 mV within 20 ns and took 60 to 80 ns to settle.
   More decoupling made it worse. A trial with 36 pF and 110 pF of MOS capacitance added to the
   40 pF lowered the first peak (to 32 and 25 mV) but stretched the excursion, and three and four
   samples were then wrong after an idle-high start. The regulator now carries a load that draws
   what the array's gain inverters draw with E_k closed, switched on by eq_b while the array holds
   (``fogtiq_ldo_balance``, 21 self-biased copies of the gain inverter). The rail then sees about
   the same load in track, in hold and on average, every sample after a start was right at every
   corner for both idle levels, and the per-cycle ripple fell to about half. The cost is about
   180 uA more from VIN when clocked.

6.9 Code-centre windows at the fast corner
   The first ``clock_start`` run at ff_hot stopped because transition 15 lay above the end of its
   ramp window at 0.84 V. The corner's code width is larger at ff_hot. The windows now run from
   0.34 to 0.54 V and from 0.68 to 0.92 V.

6.10 CI time above its budget
   With the T/H, the SAFF bank and the clock generator extracted in every bench and the clock-start
   bench added, the clean-clone ``.ci/run`` of commit cecb908 took 221 minutes of CPU time, against
   the 200 that let a 2-core machine finish within CI's 120 minutes. Two rounds of cuts followed,
   each in runs that no row fixes: the clock-start bench on a 1 ns step ceiling with shorter runs,
   and the model bench's agreement run on the ramp's grid points near each model transition
   (84a81b6, 211 minutes), then the model's rail sensitivity from one run at 1.17 V, a 30-cycle rail
   run and the T/H rows on the T/H's configuration alone (0576816, 215 minutes). The model bench fell
   from about 48 to 39 minutes between those runs, but every fixed bench took 5 to 8% longer in the
   last, so run-to-run spread on this machine is of the same size as the last cut. The budget stays
   unmet in ``signoff/pending``. About 135 minutes lie in the 100 MS/s ramp, the steps runs, the
   mid-scale VIN sweep and the 200 MS/s ramp, whose stimuli their rows fix.
   The power-down work then added three benches (about 28 CPU minutes over the three corners, most
   of it the wake-up bench's clocked recovery after each en-low pulse) and drew the regulator, whose
   extraction enters every whole-circuit bench. Halving the soft-start capacitor cut the wake-up
   bench from about 28 to 17 minutes. The clean-clone run of commit 8e42620 took 285 CPU minutes
   with other runs sharing the machine, and that of commit d28e0af 273 minutes on its own.

7. Drawn array
--------------

7.1 Off-grid device centres
   Finger widths such as 16.41/5 um and half-widths such as 0.545/2 um lie off Magic's 5 nm grid.
   Snapping each edge on its own gave 0.195 um vias and a 5 nm Metal2 notch when a PMOS width
   changed. The script now snaps finger widths and device centres once, before drawing, and stops
   on any error Magic reports while it writes the GDS.

7.2 Metal2 area at stacked vias
   A 0.3 um Metal2 pad between Via1 and Via2 is under the 0.144 um2 minimum area (M2.d). Stacks now
   get 0.4 um pads, set 0.12 um beyond the gate heads so that Metal1 keeps 0.18 um from the
   neighbouring contacts.

7.3 Open q net on a wide NMOS
   With a 3 um NMOS the jog reached only 0.2 um into the device and missed its drain via, which LVS
   showed as an open q08. The drain line now runs from the jog straight up to the PMOS drain.

7.4 Thin fingers
   Fingers under 0.3 um get dog-bone contact pads, and the gate bar was placed from the channel
   edge instead of the pad (M1.b). The gate head now keeps its distance from the pad edge.

7.5 Source area of the dummies in the extracted netlist
   Each E_k dummy has its source and drain on one net. Magic merges the two terminals, and the
   extracted netlist gives the dummy's source the net's whole Metal1 area and perimeter (1.2 to
   3.3 pm2 against the 0.10 pm2 drawn). The simulations therefore carry a few fF of junction
   capacitance on q_k and g_k that is not drawn, which makes them pessimistic for the equalizing
   speed. This is how the extraction behaves and was left as it is.

7.6 Wide-line check shielded by its own edges
   The first version of ``layout/kit_rules.py`` checked each metal layer against its own wide part
   with klayout's default shielding, and found no space between two wide lines, since each wide
   line's edges also belong to the layer and hide it from its neighbour. The check now runs
   unshielded, and test cases of two wide lines at 0.20 and 0.25 um catch it.

8. Model and logic
------------------

8.1 Rail of the model
   The model bench first took the model's rail as the mean of vreg at the clk falls. At tt the
   model's transitions then lay 1.9 to 5.6 mV above those of the front end on the 320-cycle ramp,
   against the 6 mV of the agreement row. vreg peaks at the clk fall, when the array's draw with E_k
   closed ends, and lies about 7 mV lower while the pairs resolve. The pair weighs its imbalance over
   the whole window from E_k opening to sae, so the rail is now the mean of vreg over that window,
   and the value at the clk falls is printed beside it. On the same tt records the largest distance
   fell to 1.9 mV, one step of the ramp. Both figures come from a run on the design before the
   switch change of note 1.6.

8.2 Block ramp short of the fast corner
   At ff_hot with the ideal rail at 1.23 V, transition 15 lies near 0.89 V, above the end of the
   block ramp at 0.87 V, and the model bench stopped with no figure. The block ramps now run from
   0.32 to 0.92 V in 150 samples (75 at 1.17 and 1.23 V), which keeps the 4 mV step.

8.3 Order of the model's sampling and comparison
   The model first held ain and compared it against the table in two blocks on the same clk edge.
   Their order is not defined by the language, and Icarus happened to run them in the order that
   gives one cycle of latency. Both now sit in one block.


9. Drawn signal path
--------------------

9.1 Well enclosure of the thick-oxide ties
   The first cuts of the T/H and the clock generator placed their VIN ties 0.55 to 0.6 um inside
   the NWell, against the 0.62 um of NW.e1 for thick oxide. The ties now stand 0.7 um or more
   inside. The T/H's vss tie also sat close enough to the bottom edge that the thick-oxide marker
   reached 0.03 um outside the cell, and it now starts 0.3 um in.

9.2 rppd without its block layer
   Magic wrote the clock generator's rppd resistors without the EXTBlock layer (111/0), and the
   kit's LVS then found no resistor. The layout script adds EXTBlock over each rppd and its heads
   after writing the GDS, with the klayout Python module.

9.3 Small DRC slips in the first cuts
   The clock generator's first cut had poly 0.06 um around a gate contact (Cnt.d, 0.07 um), and a
   lone 0.3 um Metal3 pad under the area rule (M3.d). The SAFF bank's first cut had 210 Metal1
   spacing errors from via pads set 0.04 um off the gate contact bars, and 30 Metal2 notches where
   a 0.2 um jog met a 0.3 um via pad. The pads, jogs and gate links are now drawn at the width of
   what they meet.

9.4 sae-to-trk time at ff_hot
   With the clock generator drawn, the sae-to-trk row read 1.265 ns at ff_hot on the extracted
   blocks but 1.190 ns on the schematic, under its 1.2 ns (section 7 of the block figures had
   already recorded 1.18 ns at ff_hot on commit f38bc7c). The margin came only from wiring. The
   delay resistor R1 was lengthened from 18 to 20 um, which gives 1.33 ns at the worst corner on
   the extracted blocks and shortens the track window at ss_cold from about 3.74 to 3.63 ns.

9.5 T/H fault that the step row could not see
   No slip of the T/H's layout that LVS passes moves the held-value error toward its 6 mV. LVS
   compares the devices' width and length and the capacitor's area, the extraction is
   capacitance only, and the step error of the drawn T/H (0.07 to 0.29 mV) comes from settling
   alone, which would need about 3 pF more on hold. Moving a dummy's gate from trk_b to trk, for
   instance, moved the pedestal by 36 mV at ss_cold and the step error by 0.02 mV. The T/H's
   planted fault is therefore a slip in its schematic that the layout follows, the switch's width
   entered at a quarter (12 for 48 um), which gives 7.8 to 18.0 mV. Three first choices failed as
   faults. With the finger width entered as the total width (4 um), or with a decimal point slipped
   in the width (4.8 um), the fingers were too narrow for the script, which either refused to write
   the GDS or shorted hold to trk, and neither is a catch. A decimal point slipped in the channel
   length raised the extracted tracking time constant only to 0.64 to 0.87 ns, and the step error
   stayed at 0.9 to 3.7 mV. This suggests that much of the thick-oxide switch's resistance lies
   outside its channel, which was not looked into further.

9.6 Offset of the drawn sense amplifiers
   In ``make crossings`` on commit 0576816, the first run of the drawn SAFF bank through the
   sense-amplifier bench, latch 3 never resolved its 10 mV input (0.6 V common level) against the
   sign it was given, and latch 4 resolved it once in three, at all three crossings. The extracted
   latches therefore carry an offset above 10 mV, which the schematic latch did not show. A likely
   cause is the unequal wiring of the two cross-coupled nodes (about 5.0 against 4.6 fF a latch),
   which was not confirmed. In the converter the latch sees at least 313 mV of g_k - q_k, the
   least that an input 0.5 mV from a transition gives, so an offset of 30 mV would refer to about
   0.05 mV at the input, and the bank's own decision row at that difference is met. The layout has not been balanced yet, and the bench's 10 mV cases stay
   unmet at the crossings.

9.7 The 200 MS/s stretch rows moved further off
   With the blocks drawn and the hold-phase load added, the 200 MS/s ramp at ss_cold gave a DNL of
   0.81 LSB and the 200 MS/s steps run 31 wrong codes (CI run of commit 0576816), against 0.57 LSB
   and 20 codes on commit 3570036. Both rows are stretch goals and gate nothing. One run of the
   200 MS/s ramp outside CI on commit 0576816 with the delay resistor back at 18 um gave 0.77 LSB,
   so the longer sae-to-trk delay explains only a small part. The extracted wiring on the E_k
   lines and the hold node, and the load's effect on the rail at 200 MS/s, were not separated.


10. Power-down and the drawn regulator
--------------------------------------

10.1 rdy lifted above VIN as the regulator stopped
   The first device-voltage run at tt showed 3.62 V across M9 of the bias, 0.32 V above VIN. With
   en low, M14 turns the bias's mirrors off, so M8 no longer holds rdy, while M7 of the power stage
   lifts the pass gate to VIN and couples it into rdy through M2's gate. M15 now holds rdy at vss
   while en is low, which also turns M2 on. The same run showed the start-up kick's source 0.24 V
   below vss when M13 opened under it, so M13 now sits between vbp and the kick, above M7.

10.2 The clock generator's input stack
   The clock generator's first stage became a NOR of clk and en_b, so that en low reads as clk
   idling high and leaves trk and eq high. A NAND of clk and en, as first planned, would read as
   clk standing low, which leaves the T/H in hold with the hold node floating. When en falls with
   clk high, M31 opens over a floating nor_mid and lifted it 0.15 V above dvdd at tt. A gate
   capacitor on nor_mid (M38, 2/2 um) brought that to 17 mV at ff_hot.

10.3 Device ratings at ff_hot
   The device-voltage rows were met at tt and ss_cold on the first device-voltage bench, which held
   clk idle and read every node on a 5 ns grid (note 11.10 gives the clocked bench that replaced
   it). At ff_hot dvdd and VIN sit at the LV and HV
   ratings themselves, so any excursion of a node held at a rail exceeds the rating by its own
   size. Five runs of the device-voltage bench were recorded while the power-down devices were
   mended. Largest LV and HV figures in order: 1.352 and 3.623 V at tt (the first cut), 1.250 and
   3.542 V at tt (M15 and the first M38), 1.346 and 3.770 V at ff_hot (the amplifier's tail,
   floating as vramp emptied, went 0.32 V below vss), 1.337 and 3.543 V at ff_hot (a pull-down on
   the tail, M10, and a holder on su, whose own gate edge lifted su further and was removed), and
   1.337 and 3.500 V at ff_hot (a gate capacitor on su, a slower vramp pull-down and a wider M10).
   What is left at ff_hot is 17 mV on nor_mid as en falls, 48 mV on su above VIN and 39 mV of the
   tail below vss at wake-up, 7 mV of vreg below vss, and 0.4 mV on the latch inputs as vreg
   empties. Each is a coupling edge of a few nanoseconds. Both rows stay open in
   ``signoff/pending`` with these figures.

10.4 The decoupling capacitor over the kit's MIM limit
   The kit's DRC deck allows at most 5625 um2 in one MIM device (MIM.g), and the four 82 um squares
   of the 40 pF decoupling failed it when first drawn. The capacitor is now sixteen 41 um squares,
   the same area, which adds about 0.05 pF of edge capacitance.

10.5 Step too small in the code-centre run at ss_cold
   In the CI run of commit 8e42620 the clock-start bench's code-centre run at ss_cold stopped 57 ns
   in with ngspice's "timestep too small" at node vref, with the five blocks extracted and a 1 ns
   step ceiling. The same deck ran through with ngspice's own 50 ps ceiling, and also with the
   header's reltol of 1e-4 in place of the bench's 1e-3, but failed again with a 0.5 ns ceiling
   and without the two new gate capacitors. The code-centre run now keeps ngspice's own ceiling;
   the start run, whose clock stands still for 1 us, keeps 1 ns. The wake-up bench stopped the same
   way once, on commit ac58eb1 with a 1 ns ceiling, and ran through at every corner after the
   soft-start change. The cause was not found.

11. Safe modes and CI time
--------------------------

11.1 CPU spent on the co-simulation
   Architecture section 12.4 measured that an event-driven instance in a deck costs about 40% of
   a whole-circuit run, whatever it reads. The steps, clock-start and power-down benches count
   codes, so they now run the front end with the encoder's input load (``fogtiq_encoder_load``)
   and no co-simulation, record en, rst_n, clk_enc and t01 to t15, and replay the encoder's RTL in
   Icarus on the recorded edges (``tb/fogtiq_encoder_replay.sv``), at the co-simulation bridge's
   own 0.54 V threshold. The steps bench at tt took 863 s of CPU with the co-simulation and 643 s
   with the replay, with no wrong code either way. The ramps keep the co-simulated encoder, since
   the specification's ramp is the whole circuit with its logic acting during the run.

11.2 Step ceiling of the runs that no row fixes
   The code-centre runs of the steps and clock-start benches, the steps run itself and the model
   bench's clocked runs now take a 200 ps step ceiling in place of ngspice's own 50 ps. The steps
   bench then took 458 s at tt (863 s before both changes), with no wrong code at any corner, and
   its clocked transitions moved by at most 0.5 mV at tt. The mid-scale VIN bench took 32% less
   CPU at tt with the same figures, but at ss_cold both of its runs stopped with "timestep too
   small" at node vref, as in note 10.5, and with a 100 ps ceiling its shift moved from 4.04 to
   5.39 mV, one step of its ramp. That run held the regulator's new enable (note 11.6), with which
   the CI run of commit 4947711 read 4.04 mV on ngspice's own ceiling. Both mid-scale benches therefore keep ngspice's own ceiling. The
   power-down bench keeps it too, since with 200 ps its VIN figure at tt read 0.0129 uA against
   0.0006 uA. That run also held the regulator's new enable (note 11.6), which read 0.0009 uA on
   its own.

11.3 Trapezoidal integration on the ramps
   Trapezoidal integration in place of gear cut the 100 MS/s ramp at tt from 1,536 s to 1,209 s of
   CPU with the same DNL, INL and missing codes, but moved INL at ff_hot from 0.197 to 0.141 LSB and
   at ss_cold from 0.112 to 0.083 LSB, one sample or so at a code edge. The ramps keep gear, since
   their figures are to move by no more than their run-to-run noise. The 200 MS/s ramp's DNL at
   ss_cold read 0.74 LSB with trapezoidal integration and again with gear in the CI run of commit
   4947711, against 0.82 LSB in the CI run of d28e0af; what moved it was not looked into.

11.4 Rail sensitivity of the model from a clocked run of 50 samples
   The model's s_k came from a clocked block run at 1.17 V against 1.2 V, 50 samples over 0.6 V, so
   each T_k at 1.17 V was known to 12 mV and its slope to about 0.4 V/V. The slope now comes from
   two DC sweeps of the extracted array on the ideal rail in 0.5 mV steps, which take 5 s of CPU in
   place of 120 s. The model's agreement at tt stayed at 1.881 mV and its SNDR moved from 25.680 to
   25.682 dB. With the 200 ps ceiling the model bench took 484 s of CPU at tt against 777 s.

11.5 A rail that never starts passed the wake-up rows
   The wake-up bench measured settling against the rail's own mean over its last microsecond, and
   a rail that stayed at 0 V gave a settling time of 0 us. The bench now takes the rail's regulated
   value from an operating point with en high in the same deck, settles to a 4 mV band around it,
   fails when the final value lies outside that band, and prints their difference for the row
   ``wake_settled``. At tt the rail reached 1.2021 V at 2 us and crept on to 1.2039 V at 4.5 us,
   2.6 mV above its operating point of 1.2013 V. The cause of the creep was not looked into.

11.6 The regulator started from an undriven en
   The enable level shifter pulled its node x low from en alone against a weak PMOS load, so en_v
   followed en whatever dvdd did. With dvdd off the host's en driver is unpowered and en floats.
   The ``undriven`` bench holds the whole front end with dvdd at 0 V and en at 0.6 V through
   1 MOhm. At tt en sat just below M1's switching point, and M1 and M2 drew 1.7 uA from VIN. At
   ff_hot, where M1 switches at 0.55 V, the regulator started, vreg reached 1.20 V and VIN drew
   1.2 mA. A thick-oxide NMOS gated by dvdd (M7) now stands in series with M1, which was widened to
   8/0.5 with it so that en still switches at 0.51 to 0.75 V. A 0.4/50 pull-down on en with its
   gate on VIN (M8) makes an undriven en read low, and a host holding en high feeds it 1.4 to
   2.1 uA. A first cut of M8 at 0.3/40 failed the kit's ThickGateOx width rule (0.84 um against
   0.86 um).

11.7 A planted fault whose text named another slip
   The power-down fault moved the gate of the bias's pull-up (M14) to en_vb. That stopped the
   regulator with en high as well, so the row caught it for a reason its text did not give. The
   fault is now the kick's power-down device (M13) gated by su in place of en_v, which leaves
   start-up as it was and lets the kick pull vbp down while en is low. It draws 74 uA from VIN at
   tt in power-down.

11.8 en edges that cut clock phases
   en entered the clock generator's NOR directly and cleared the encoder's register directly. A
   bench with en edges at eight phases of clk (``en_phase``, extracted, tt) found seven pulses on
   trk, eq and clk_enc shorter than 90% of their steady width. en falling or rising in mid hold cut
   the hold to 2.3 to 3.8 ns, and en falling 80 ps after a clk fall left a 0.15 ns clk_enc pulse.
   The clear was released 0.24 ns before a capture. en now reaches the NOR through a latch that is
   transparent only while clk is high, and the encoder's clear comes from a new output, en_enc,
   which falls with en and rises only at a clk rise after a second latch has seen en high while
   clk was low, half a cycle before the first capture. The first latches had always-on keepers of
   0.3/2 um. At ff_hot, en rising 58 ps before a clk fall left the gating latch half-way, and its
   keeper took 1.2 ns to pull it back, which cut a clk_enc phase to 1.2 ns. The gating latch now
   has clocked feedback. A plain inverter for the latches' clock drew 2.1 uA from dvdd with en low
   and clk running, so it is now a NAND with en. Drawn between M34 and M31, the latches lengthened
   clk_b and delay_rc and delayed the sample by 50 ps at tt. They now sit west of R1 on half
   tracks, and clk_enc leaves on the south edge.

11.9 CI time after the safe modes
   The clean-clone ``.ci/run`` of commit 4947711 took 297 CPU minutes, against 282 for e92b686. The
   benches that the replay, the step ceilings and the DC rail sensitivity shortened took about 25
   minutes less (model 38.6 to 28.3, steps 38.2 to 27.7, clock start 15.7 to 11.6, steps200 8.7 to
   6.9). The clocked device-voltage bench took 5 minutes more than the one it replaced, and the
   en-phase and undriven benches 6 minutes. The benches whose decks did not change took 15 to 40%
   more than in the run of d28e0af. Part of that is the new devices: the model's 30-cycle rail run,
   rerun side by side on the extracted netlists of both runs, took 68.9 s before and 75.2 s after
   (70.4 s with only the clock generator's latches, 72.1 s with only the regulator's new enable),
   with 3.7% more time points, and the wake-up run at tt 400 s against 447 s. The rest was not
   separated from the spread between runs. The budget of 200 minutes stays unmet.

11.10 Device voltages with the clock running
   The device-voltage bench held clk high and wrote every node on a 5 ns grid with output
   interpolation, so an excursion of the clock generator's inner nodes at its 100 ps edges fell
   between samples. It now reads every node at ngspice's own time points, with clk running at
   100 MS/s in windows of ten cycles around the end of the VIN ramp and each en edge, and en
   edges in both clk phases. In the CI run of commit 4947711 it read 1.410, 1.352 and 1.525 V
   across a thin-oxide device and 3.709, 2.898 and 3.788 V across a thick-oxide one at tt, ss_cold
   and ff_hot. The thin-oxide figures lie across latch 8's input device of the sense-amplifier bank
   (xl to g08) at tt and ff_hot, where g08 falls to -0.19 and -0.21 V as en rises, and across
   quantizer 9's output (q09 to vss) at ss_cold, where q09 reaches 1.35 V just after a clk rise in
   the window at the end of the VIN ramp, with vreg at 1.215 V. The thick-oxide figures lie across
   the clock generator's level-shifter node shift and VIN at tt, where shift falls to -0.41 V as en
   rises, and across the enable level shifter's node x and VIN at ff_hot, where x falls to -0.34 V
   as en falls. These nodes and times were read from a rerun of the CI run's decks.
   The bench's run takes about 2 CPU minutes a corner and 0.8 GB of memory. Notes 11.11 to 11.14
   give the design attempts made on it since.

11.11 First device-voltage attempt: smaller injecting devices in the two level shifters
   The clocked bench showed that shift and x sit at 0 V, held by an NMOS that is about to turn off,
   when that NMOS's gate falls: the channel charge of M18 (8/0.45) lands on shift as track_req
   falls at every sample edge, and that of the enable's M1 (8/0.5) on x as en falls, and neither
   node has another holder at that instant. M18 became 4/0.45, since the track edge only has to
   outrun the 1 um M20; M16, which pulls track_req down, became 0.3/0.13, so that the slower fall
   lets M18's channel empty into vss; and M1 became 2/0.5, which moves en's switching point from
   0.50 to 0.73 V to 0.60 to 0.77 V over the corners (DC sweeps of the stage). ``signoff sim`` of
   the bench at the three corners on commit 0383287 with the change, five blocks extracted, read
   1.418, 1.353 and 1.525 V across a thin-oxide device and 3.514, 2.719 and 3.647 V across a
   thick-oxide one at tt, ss_cold and ff_hot. shift now falls to -0.18 V at tt (-0.41 before) and
   x to -0.17 V (-0.29). The largest thick-oxide figure at tt moved to the array's dummy node dga
   against eq_b at the first edges after en rises, while the rail is still down, and at ff_hot it
   is x at -0.20 V. The next largest at tt was shift_b at -0.19 V as hold_req falls.

11.12 Second device-voltage attempt: a slower drain precharge in the sense amplifiers
   In steady conversion at ss_cold the sense amplifier's reset lifts the array's outputs: as sae
   falls, xl and xr charge back to dvdd and the tail to 0.85 V through the input pair, and the
   pair's gate capacitance carries that rise onto q09, which reached 1.352 V, 0.14 V above vreg,
   half a nanosecond before eq closes E_k. The drain precharge devices M9 and M10 were lengthened
   from 0.5/0.13 to 0.5/0.5 on commit 0383287 as it stood (without note 11.11), to spread that rise.
   The same runs read 1.569, 1.373 and 1.690 V across a thin-oxide device and 3.709, 2.829 and
   3.788 V across a thick-oxide one. q09 in steady conversion at ss_cold fell to 1.318 V, but the
   longer M9's larger gate now carries the sae rise onto xl, which rose to 1.30 V at tt and stays
   near 1.27 V while the latch holds, 1.45 V across the input device whose gate g06 sits at 0 V.
   The change was not kept.

11.13 Third device-voltage attempt: a dummy that takes back M17's charge on shift_b
   With note 11.11 in place, shift_b fell to -0.19 V at tt as hold_req falls at each track edge,
   M17's channel charge landing on it before M19 turns on. M68, an NMOS of half M17's channel
   (4/0.45) with source and drain on shift_b and its gate on track_req, forms its channel as
   track_req rises and takes that charge back. The same runs with notes 11.11 and 11.13 read 1.411,
   1.353 and 1.525 V across a thin-oxide device and 3.513, 2.729 and 3.647 V across a thick-oxide
   one at tt, ss_cold and ff_hot, and the clock generator's and the regulator's configurations
   read SIGNOFF PASS. But the track edge had slowed: the ``en_phase`` bench read trk high for
   2.99 ns at ss_cold against 3.38 ns before, and the 200 MS/s ramp at ss_cold (``signoff sim``,
   same tree) gave code 0 on every sample. There hold_req falls only 0.5 ns before the next clk
   fall, the half-size M18 took about 1 ns to pull shift down, and M68 loaded shift_b, so trk
   never rose. M18 went back to 8/0.45 and M68 was removed.

11.14 Device voltages with what was kept
   Kept are M1 at 2/0.5 in the enable and M16 at 0.3/0.13 in the clock generator, with M18 at
   8/0.45: the slow fall of track_req alone holds shift to -0.09 V at tt (-0.41 V before), since
   the full-size M18 still conducts while its gate falls. The same runs read 1.410, 1.353 and 1.525
   V across a thin-oxide device and 3.511, 2.680 and 3.647 V across a thick-oxide one at tt,
   ss_cold and ff_hot, and the 200 MS/s ramp at ss_cold read no missing code and a DNL of 0.76 LSB
   (0.74 LSB in the CI run of 4947711). In steady conversion at tt the largest figures are 3.490 V
   (shift_b at -0.19 V as hold_req falls, which M68 had mended) and 1.366 V (g02 lifted 0.17 V
   above vreg by the sense amplifier's reset, as in note 11.12). What sets the rows:

   - ff_hot: dvdd is 1.32 V and VIN 3.45 V, the ratings themselves, so any node that a clock edge
     carries past its rail by a millivolt exceeds them; every coupling edge in the macro would have
     to be held within its rails.
   - tt: the first edges after en rises reach the array and the sense amplifiers while the rail is
     still at 0 V and nothing holds their nodes: eq's and eq_b's 3.3 V edges carry dga to -0.21 V
     and g08 to -0.14 V, and sae lifts xl to 1.27 V (1.410 V across latch 8's input device).
     Holding the clock generator's gate shut until the rail is up would remove these, and needs a
     rail-good signal from the regulator.
   - tt and ss_cold in steady conversion: the sense amplifier's reset lifts the array's outputs
     (1.366 and 1.353 V); its reset would have to land while E_k is closed at every corner. At tt
     shift_b's -0.19 V needs a dummy like M68 that does not slow the track edge.

   Both rows stay open in ``signoff/pending`` with the figures of the CI run.

11.15 CI time: shorter runs that no row fixes
   The model bench's clocked block run took 150 samples 4 mV apart, and the code-centre run of the
   steps benches 94 samples 6 mV apart, although the clock-start bench's centres come from 10 mV
   steps and every crossing is interpolated between two samples. Both now take 10 mV steps (61 and
   57 samples). In the clean-clone CI run of commit 23fdc1d the model bench took 19.4 CPU minutes
   against 28.3 in that of 4947711, the steps bench 20.4 against 27.7 and the 200 MS/s steps bench
   5.3 against 6.9. The model's agreement stayed at 1.881 mV at every corner and its SNDR moved
   from 25.674, 25.835 and 25.626 dB to 25.644, 25.849 and 25.641 dB at tt, ss_cold and ff_hot; the
   steps benches read no wrong code at 100 MS/s and 36 against 37 at 200 MS/s (a stretch row).
   Trapezoidal integration, tried on every bench that counts codes or pulses (``signoff sim`` at
   the three corners on commit 0383287), kept the en-phase bench's counts and moved its widths by
   under 1 ps, and it took 3.8 minutes in CI against 5.2. It was not kept elsewhere: the
   clock-start bench's start run at ss_cold and the steps run at tt stopped with "timestep too
   small" at node vref, the 200 MS/s steps bench read 39 wrong codes against 37, and the power-down
   bench's VIN draw at tt read 0.0019 against 0.0006 uA, with a negative dvdd draw at ss_cold. The
   whole ``.ci/run`` took 269 CPU minutes against 297, beside two datasheet runs outside its
   process tree, and stays over the budget of 200.
