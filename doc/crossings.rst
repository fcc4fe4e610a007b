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
``make crossings`` on commit ea5a678, which runs ``signoff sim`` on
``signoff/crossings/fogtiq_crossings.toml``. The TIQ array is the netlist extracted from its layout,
and the other blocks are schematics. The slow and cold crossing (ss devices, VIN 2.5 V, -40 C,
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

Every row that these benches carry was met at every crossing. The table gives the worst figure of
each bench over the three crossings, with the crossing that gave it.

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
     - 64.0 degrees
     - ss_cold_bcs
     - at least 45 degrees
   * - ``ldo_loop``
     - unity-gain frequency
     - 4.16 MHz
     - ff_hot_wcs
     - at least 3 MHz
   * - ``ldo_startup``
     - settling from the VIN ramp
     - 6.45 us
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
     - 0.98 mV
     - ff_hot_low
     - at most 6 mV
   * - ``th``
     - tracking time constant
     - 0.589 ns
     - ff_hot_low
     - at most 0.8 ns
   * - ``th``
     - pedestal span over full scale
     - 13.9 mV
     - ss_cold_bcs
     - 3 mV budget, missed as at the sign-off corners
   * - ``saff``
     - decision time, 100 mV and 10 mV
     - 0.63 and 0.96 ns
     - ss_cold_bcs
     - at most 1 ns
   * - ``saff``
     - wrong decisions
     - 0
     - all three
     - 0
   * - ``clk``
     - sample delay after the clk fall
     - 1304 ps
     - ss_cold_bcs
     - 200 ps budget, missed as at the sign-off corners
   * - ``clk``
     - sae rise to trk rise
     - 1.41 ns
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
shorter switch, from 6.3 to 13.9 mV at ss_cold_bcs (failure note 1.8). No block stopped working
at a crossing, so no crossing became a row of its own. The figures of every crossing are in
``build/crossings/`` after ``make crossings``.
