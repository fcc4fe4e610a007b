..
   ----------------------------------------------------------------
   crossings.rst
   Block benches at the crossings of the ranges
   ----------------------------------------------------------------

Corner crossings
================

The sign-off corners pair slow devices with cold, low supply and worst-case passives, and fast
devices with hot, high supply and best-case passives. The crossings below break those pairings
within the specification's ranges. Each block's short bench ran once at each crossing with
``make crossings`` on commit 23fdc1d, which runs ``signoff sim`` on
``signoff/crossings/fogtiq_crossings.toml``. All five analog blocks (the regulator, the TIQ array,
the track-and-hold, the SAFF bank and the clock generator) are the netlists extracted from their
layouts. The slow and cold crossing (ss devices, VIN 2.5 V, -40 C,
dvdd 1.08 V) is the ss_cold corner of the sign-off run itself, so its figures are those of the CI
run in the README.

1. Crossings
------------

The three crossings that were run are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VIN
     - Temperature
     - dvdd
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 2.5 V
     - 125 C
     - 1.08 V
     - bcs
   * - ss_cold_bcs
     - ss
     - 2.5 V
     - -40 C
     - 1.08 V
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.45 V
     - 125 C
     - 1.32 V
     - wcs

2. Results
----------

Every row that these benches carry was met at every crossing except the two rows of the
sense-amplifier bench, whose 10 mV cases the drawn bank did not resolve (failure note 9.6). The
table gives the worst figure of each bench over the three crossings, with the crossing that gave
it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Worst
     - Where
     - Limit or budget
   * - ``tiq_dc``
     - DC DNL of the array
     - 0.153 LSB
     - ss_cold_bcs
     - at most 0.5 LSB
   * - ``ldo_loop``
     - phase margin, least and greatest draw
     - 63.2 degrees
     - ss_cold_bcs
     - at least 45 degrees
   * - ``ldo_loop``
     - unity-gain frequency
     - 4.21 MHz
     - ff_hot_wcs
     - at least 3 MHz
   * - ``ldo_startup``
     - settling from the VIN ramp
     - 6.46 us
     - ss_cold_bcs
     - at most 20 us
   * - ``ldo_startup``
     - peak of vreg
     - 1.213 V
     - ff_hot_wcs
     - at most 1.32 V
   * - ``ldo_dc``
     - vreg over VIN
     - 1.2000 to 1.2015 V
     - all three
     - 1.2 V within 2.5%
   * - ``th``
     - step error
     - 1.01 mV
     - ff_hot_low
     - at most 6 mV
   * - ``th``
     - tracking time constant
     - 0.594 ns
     - ff_hot_low
     - at most 0.8 ns
   * - ``th``
     - pedestal span over full scale
     - 13.6 mV
     - ss_cold_bcs
     - 3 mV budget, missed as at the sign-off corners
   * - ``saff``
     - decision time, 100 mV and 10 mV
     - no figure, the 10 mV cases did not resolve
     - all three
     - at most 1 ns, not met
   * - ``saff_decision``
     - decision time at 313 mV, the least pair difference in use
     - 0.871 ns
     - ss_cold_bcs
     - at most 1 ns
   * - ``clk``
     - sample delay after the clk fall
     - 1401 ps
     - ss_cold_bcs
     - 200 ps budget, missed as at the sign-off corners
   * - ``clk``
     - sae rise to trk rise
     - 1.57 ns
     - ff_hot_wcs
     - at least 1.2 ns
   * - ``steps``
     - wrong codes of the whole circuit, ff_hot_low only
     - 0 of 88
     - ff_hot_low
     - 0

On commit f38bc7c, before the equalizing switch was shortened and its gate given a fast rising
edge, the steps bench read 2 of 88 codes wrong at ff_hot_low (code 1 read 2 after full-scale steps
down), the same memory as at ss_cold (failure note 1.6). With the change it reads none, at this
crossing and at every sign-off corner. The pedestal span of the track-and-hold grew with the
shorter switch, from 6.3 to 13.9 mV at ss_cold_bcs (failure note 1.8), and reads 13.6 mV with the
T/H and the array drawn. With the blocks drawn, the steps bench still reads no wrong code at
ff_hot_low. With the power-down pin, the clock generator's input stage became a NOR of clk and
en_b, whose two series PMOS devices lengthen the sample delay at ss_cold_bcs from 1334 to 1445 ps,
a fixed input delay to the user. With the regulator drawn, the least phase margin fell from 64.0
to 62.9 degrees. On commit 23fdc1d, with the enable's dvdd device, the clock generator's gating
latches and the slower fall of track_req (failure note 11.14), the sample delay at ss_cold_bcs
reads 1401 ps and the least phase margin 63.2 degrees. No block stopped working at a crossing, so no crossing became a row of its own. The figures of every crossing are in
``build/crossings/`` after ``make crossings``.
