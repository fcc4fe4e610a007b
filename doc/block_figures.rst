..
   ----------------------------------------------------------------
   block_figures.rst
   Block bench figures at tt and ss_cold
   ----------------------------------------------------------------

Block figures
=============

Every figure below comes from the schematic, with estimated wire loads and no extraction. The
tt and ss_cold columns are from ``make blocks`` at commit d57c28d, which runs each bench with
``signoff sim signoff/fogtiq.toml BENCH --corner CORNER``. The ff_hot figures of the track-and-hold
and the clock generator are from the same command on the same commit. The phase margins and
unity-gain frequencies of each load were read from the run logs of ``ldo_loop``.

These are the figures that sized the blocks. The T/H, the SAFF bank and the clock generator have
since been drawn, and their rows on the extracted blocks are given in section 9 of the datasheet.
The T/H's step error in particular reads 0.07 to 0.29 mV there, against the 3.9 and 4.9 mV below,
which were measured on the design before the equalizing switches E_k.

1. Budgets
----------

The table below sets the budgets that a first cut can show against what the benches measured.

.. list-table::
   :header-rows: 1
   :widths: 34 20 22 22

   * - Quantity
     - Budget
     - tt
     - ss_cold
   * - LDO phase margin, least draw
     - at least 45 degrees
     - 67.0 degrees
     - 69.0 degrees
   * - LDO phase margin, greatest draw
     - at least 45 degrees
     - 59.7 degrees
     - 97.0 degrees
   * - LDO unity-gain frequency, least draw
     - at least 3 MHz
     - 6.22 MHz
     - 5.81 MHz
   * - LDO start-up peak of vreg
     - at most 1.32 V
     - 1.210 V
     - 1.207 V
   * - T/H tracking time constant
     - at most 0.8 ns at ss_cold
     - 0.43 ns
     - 0.51 ns
   * - T/H pedestal change over full scale
     - at most 3 mV
     - 2.5 mV
     - 2.0 mV
   * - T/H pedestal change over VIN
     - at most 3 mV
     - 2.9 mV
     - 2.9 mV
   * - Hold capacitor
     - about 1 pF
     - 4 pF
     - 4 pF
   * - SAFF decision, 100 mV
     - at most 1 ns at ss_cold
     - 0.41 ns
     - 0.63 ns
   * - Array peak draw
     - at most 25 uA
     - 57.6 uA
     - 37.6 uA
   * - Sample delay after the clk fall
     - at most 200 ps at ss_cold
     - 709 ps
     - 1120 ps

Three budgets are missed. The array draws more than its budget, the hold capacitor is four times
the budgeted 1 pF, and the sample instant comes later than its budget allows. The failure notes give the
cause of each. The VIN power of the whole circuit is measured by ``ramp`` (``vin_mw``) and is
reported with the specification's rows in the README. The pass device's gm at least draw was not
measured.

2. Regulator
------------

The regulator figures are below. ``ldo_dc`` sweeps VIN over 2.5 to 3.45 V with the array held at
its greatest draw, and ``ldo_startup`` ramps VIN from 0 V in 10 us with the array as load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - vreg over VIN (V)
     - 1.2005 to 1.2016
     - 1.2002 to 1.2011
   * - Line regulation over VIN (mV)
     - 1.07
     - 0.94
   * - Quiescent current from VIN (uA)
     - 373
     - 259
   * - Array draw at ain = 0.6 V (uA)
     - 57.5
     - 29.1
   * - Start-up settling (us)
     - 5.51
     - 7.34
   * - Largest Vsg of the pass device (V)
     - 0.85
     - 0.91

3. Track-and-hold
-----------------

``th`` drives the gate through 200 ohm with 100 ps edges and the schematic array on the hold node.
The pedestal is the held value minus ain at 0.30, 0.60 and 0.90 V. The step error is the
difference between the first and the third held value after a 0.36 V step, in either direction.
``th_vin`` repeats the pedestal at VIN 2.5 and 3.45 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Tracking time constant (ns)
     - 0.43
     - 0.51
     - 0.45
   * - Pedestal at 0.30, 0.60, 0.90 V (mV)
     - -3.4, -2.0, -0.9
     - -1.3, -0.2, 0.8
     - -3.1, -1.7, -0.6
   * - Step error (mV)
     - 3.9
     - 4.9
     - 2.9
   * - Pedestal change over VIN, largest of the three inputs (mV)
     - 2.85
     - 2.94
     - not run
   * - Gate capacitance on trk, trk_b (fF)
     - 101, 73
     - 89, 66
     - 108, 78

4. Clock generator
------------------

``clk`` drives the clock generator with the track-and-hold, the array and the SAFF bank as its
loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Sample delay, clk fall to trk fall (ps)
     - 709
     - 1120
     - 555
   * - trk fall to trk_b rise (ps)
     - 50
     - 61
     - 54
   * - clk rise to sae rise (ps)
     - 235
     - 381
     - 178
   * - sae rise to trk rise (ns)
     - 1.80
     - 2.60
     - 1.50
   * - Track window (ns)
     - 3.68
     - 3.14
     - 3.87
   * - Current from VIN (uA)
     - 165
     - 106
     - 185
   * - Current from dvdd (uA)
     - 105
     - 92
     - 126

5. Sense amplifiers
-------------------

``saff`` drives each latch input through 50 kohm and 10 fF, like a quantizer or gain inverter
output. The timed inputs are 100 mV and 10 mV about 0.6 V, and sae rises through 100 ohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Decision time, 100 mV (ns)
     - 0.41
     - 0.63
   * - Decision time, 10 mV (ns)
     - 0.55
     - 0.96
   * - Kickback on a 10 mV input (mV)
     - 4.2
     - 4.7
   * - Charge per latch decision (fC)
     - 42
     - 36
   * - Wrong decisions
     - 0
     - 0

6. Quantizer array
------------------

``tiq_dc`` sweeps the hold node of the schematic array on an ideal 1.2 V rail. A transition is
the input at which q_k equals g_k.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - First and last transition (mV)
     - 432.8, 769.7
     - 461.2, 715.4
   * - Mid-scale transition t08 (mV)
     - 599.3
     - 591.1
   * - DC DNL (LSB)
     - 0.05
     - 0.15
   * - Peak draw (uA)
     - 57.6
     - 37.6

7. Equalizing switch and clock phases
-------------------------------------

The equalizing switch E_k and the sae pulse changed the figures of the clock generator, the
track-and-hold and the regulator's load. The figures below come from ``signoff sim`` of ``clk``,
``th_vin`` and ``ldo_dc`` on the circuits of commit f38bc7c, and from the ``ldo_loop`` and ``th``
runs of the CI run of that commit, with the TIQ array extracted from its layout. They stand over the
earlier tables where they differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - Sample delay, clk fall to trk fall (ps)
     - 731
     - 1219
     - 563
     - 200 at ss_cold, missed
   * - sae rise to trk rise (ns)
     - 1.40
     - 1.99
     - 1.18
     - at least 1.2, missed by 20 ps at ff_hot, where the latch decides in 0.33 ns
   * - Track window (ns)
     - 4.07
     - 3.72
     - 4.19
     -
   * - Clock generator current from VIN (uA)
     - 311
     - 201
     - 348
     -
   * - Array draw, E_k closed, greatest over ain (uA)
     - 342
     - 237
     - 410
     - about 180
   * - Its change over ain (uA)
     - 36
     - 52
     - 90
     - at most 30
   * - Array draw in hold, greatest over ain (uA)
     - 57.5
     - 32.6
     - 81.4
     - 60 at tt
   * - Pedestal span over full scale (mV)
     - 8.6
     - 4.2
     - 8.0
     - 3, missed
   * - Pedestal change over VIN, largest of the three inputs (mV)
     - 5.5
     - 5.7
     - 4.7
     - 3, missed
   * - vreg over VIN with E_k closed (V)
     - 1.2004 to 1.2014
     - 1.2001 to 1.2010
     - 1.2003 to 1.2016
     - 1.2 within 2.5%

The switch is 0.6/6.5 um where the plan assumed about 100 kohm, because the ss_cold corner needed
the lower resistance (failure note 1.6), so the draw with E_k closed is near twice its budget and
the VIN power at tt rose from 1.87 to 2.72 mW, inside its 4 mW limit. The pedestal figures include
the kick of the quantizers leaving their equalized state (failure note 1.8). The mid-scale row over
VIN, which these budgets serve, is met at every corner.

The switch was later shortened to 0.6/3.25 um, with 0.3/2.25 um dummies and a PMOS bypass that
lets eq rise with trk (commit ea5a678, failure note 1.6). The ``ldo_loop`` and ``th`` runs of the
CI run of commit a885564 then gave the figures below, which stand over the table above where they
differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - Array draw, E_k closed, greatest over ain (uA)
     - 449
     - 353
     - 479
     - about 180
   * - Its change over ain (uA)
     - 79
     - 113
     - 20
     - at most 30
   * - Pedestal span over full scale (mV)
     - 14.7
     - 11.3
     - 14.4
     - 3, missed
   * - Tracking time constant (ns)
     - 0.44
     - 0.53
     - 0.45
     - at most 0.8 at ss_cold
