..
   ----------------------------------------------------------------
   design_review.rst
   Findings of the plan review and their coverage
   ----------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before design work, and again from the requirements and the plan alone.
The first transistor cut was then run again on cases that its own benches did not hold, and the
plan was reviewed once more (findings H1 to H7). The plan for the drawn macro and its modes was
reviewed next (findings M1 to M6), and the built macro with its power-down after that, by reading
its netlists, benches and documents side by side and by one whole-circuit run with ripple on VIN
(findings P1 to P7). The table below
lists each failing case that was shown, how serious it is, the change made to the plan, and the
test or run that covers it. The status column says what the runs named in it have shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A thin-oxide switch driven from 1.2 V has no overdrive at mid-scale at ss_cold, and a
       switch wide enough to fix that moves the pedestal by tens of mV.
     - serious
     - Thick-oxide transmission gate driven between vss and VIN through a level shifter, with a
       charge-cancelling dummy.
     - T/H bench ``th`` and ``th_vin`` at ss_cold, row ``midscale_vin``
     - tracking time constant 0.53 ns at ss_cold, CI run of a885564. The pedestal span over full
       scale grew with E_k to 14.7 mV at tt and 11.3 mV at ss_cold (over its 3 mV budget, failure
       note 1.8), and ``midscale_vin`` is met
   * - R2
     - With 40 pF on the rail and little draw, the LDO's output pole falls below the loop's
       unity-gain frequency and the phase margin is near 10 degrees.
     - serious
     - Miller capacitor and nulling resistor from vreg to the pass gate, current-source-loaded
       second stage, low-gain first stage, 300 uA bleeder.
     - ``ldo_pm`` at least and greatest draw, every corner
     - met, worst 64.4 degrees (ff_hot), CI run of a885564
   * - R3
     - Without soft start the rail overshoots to about 2.2 V and the pass device sees 3.45 V.
     - serious
     - Soft start of the amplifier's reference, pass gate clamp.
     - ``ldo_startup_peak``, ``ldo_startup_settle``, pass Vsg printed by ``ldo_startup``
     - met, peak 1.210 V, Vsg at most 0.99 V, CI run of a885564
   * - R4
     - Model agreement against DC sweeps of the same array on the same LDO cannot fail.
     - serious
     - Reference is the clocked transistor front end on the ramp.
     - ``model_agreement``
     - met, 1.9 mV at tt, ss_cold and ff_hot (one step of the ramp), CI run of a885564, extracted array
   * - R5
     - The StrongARM at ss_cold decides too slowly for the time trk allowed.
     - serious
     - Input pair L of 0.45 um, 1 ns decision budget, trk rises at least 1.2 ns after sae.
     - SAFF bench ``saff`` at ss_cold, clock bench ``clk``, ``ramp`` at ss_cold
     - decision 0.63 ns for 100 mV at ss_cold
   * - R6
     - Registering dout on the clk rise races the next decision at ff_hot.
     - moderate
     - dout is registered on the clk fall.
     - ``flow_hold_fast``, ``flow_setup_slow``, encoder bench
     - met, setup slack 1.79 ns at the slow corner and hold slack 0.15 ns at the fast corner, no routing violation, and no failure of the encoder testbench, CI run of a885564
   * - R7
     - The array draw is near zero at both ramp ends, so an average-draw budget cannot hold.
     - moderate
     - Peak-draw budget, least-draw loop case at ain = 0.30 V.
     - ``ldo_pm`` at least draw, array bench ``tiq_dc``
     - peak draw 57.6 uA at tt, over the budget of 25 uA (see the failure notes)
   * - R8
     - A fixed sine amplitude clips at ss_cold and under-drives at ff_hot.
     - moderate
     - Sine 0.5 dB below each corner's full scale, centred on it.
     - ``model_enob``, ``model_sndr``
     - met, ENOB 3.96 to 3.99 bits and SNDR 25.6 to 25.8 dB over the three corners, CI run of a885564 (stretch)
   * - R9
     - ramp200 and a width fault on the typical ramp put the critical path near 45 minutes.
     - moderate
     - ramp200 budgeted as a full ramp, width fault caught by the sizing test.
     - wall time of the CI run in the README
     - recorded in the README
   * - R10
     - Two planted faults could escape (bubble-corrected swap, label-carrying swap, width error
       too small, encoder bench predicting through the RTL).
     - moderate
     - Swap under fixed slot labels, digit slip in a width, independent expected code.
     - faults check
     - all four faults caught, CI run of a885564 (section 10.2 of the datasheet)
   * - S1
     - A T/H that meets a 1.5 ns tracking time constant leaves 8% of a 0.36 V step after the
       3.8 ns track window, and the slow ramp cannot show it.
     - serious
     - Tracking time constant at most 0.8 ns at ss_cold, and a step check.
     - T/H bench ``th``, own rows ``th_step`` and ``th_tau``
     - met after a 4 pF hold capacitor and a 48 um switch, at most 0.28 mV (ss_cold) with E_k in
       the array, CI run of a885564, from 12.7 mV
   * - S2
     - The encoder bench never sees a bubble, so missing bubble correction passes.
     - moderate
     - The encoder bench also runs the model with adjacent transitions swapped and single bubbles
       at every position, both ends included, against the count of ones.
     - encoder bench
     - met, no failure in 5759 checks; with c6 dropped from B1 the testbench reports 3351 failures, CI run of a885564
   * - H1
     - With ain stepping between code centres every sample, the converter gave 59 wrong codes
       of 63 at tt, because a quantizer cannot slew back from the far rail within a cycle.
     - serious
     - Equalizing switch E_k in every slot ties q_k to g_k while the track-and-hold tracks.
     - own row ``steps_wrong`` at every corner, pytest cases of ``fogtiq.steps``
     - met, no wrong code at tt, ss_cold and ff_hot, CI run of a885564, extracted array, after E_k was given a fast closing edge and half its length (failure note 1.6); 13 of 88 wrong at ss_cold on f38bc7c
   * - H2
     - The co-simulated encoder printed a time-reversal error, which voids a whole-circuit run.
     - serious
     - Read delay of the encoder's input bridge cut to one tick of its time precision.
     - ``steps`` and ``ramp`` logs at every corner, which the steps command and signoff read for
       errors
     - no time-reversal line in the logs of the CI runs of a885564 and 3570036 (the latter read while it ran)
   * - H3
     - Clocked transitions sit up to about 15 mV from the DC ones, so a model built on DC
       transitions misses its agreement row.
     - serious
     - Clocked transition table for the model. The steps bench places its levels from the
       clocked transitions too.
     - ``model_agreement``
     - met, the model built on the clocked table lies within 1.9 mV of the front end at every corner, CI run of a885564
   * - H4
     - A bare E_k lets a slot far from its transition fight its gain inverter, and the array's
       input-dependent draw ripples vreg.
     - serious
     - E_k of about 100 kohm at tt, so a far slot draws a bounded current.
     - ``ldo_pm`` with the greatest draw taken with E_k closed, ``ramp`` INL
     - E_k closed draws 449 uA at tt, varying by 79 uA over ain (113 uA at ss_cold) with the shorter switch of failure note 1.6; ``ldo_pm`` met, worst 64.4 degrees, and the ramp INL at most 0.20 LSB (CI run of 3570036), CI run of a885564
   * - H5
     - The StrongARM's reset charge lands on q_k and g_k next to the sampling instant, with a
       VIN-dependent skew.
     - serious
     - sae is a pulse that ends as trk rises, so the reset lands while E_k closes.
     - ``midscale_vin`` with the SAFF bank in the front end, every corner
     - ``midscale_vin`` met, at most 4.0 mV (ss_cold), CI run of a885564, after the E_k dummies were resized (failure notes 1.5 and 1.6)
   * - H6
     - The device voltage rule allowed 3.3 V on sg13_hv devices, but at VIN 3.45 V every inverter
       on VIN sees 3.45 V.
     - moderate
     - sg13_hv devices see at most VIN across any two terminals, and the pass device's Vsg stays
       under 3.3 V by its clamp.
     - pass device's largest Vsg printed by ``ldo_startup``, and the own rows ``device_lv`` and
       ``device_hv`` of the ``device_voltage`` bench
     - largest pass Vsg 0.99 V (ss_cold), CI run of a885564
   * - H7
     - At 200 MS/s E_k is closed for about 1.25 ns, which leaves hysteresis that a rising ramp
       shows only as an offset.
     - moderate, stretch
     - Equalizing time constant set by E_k and the gain inverter, and the step check at 200 MS/s.
     - own stretch row ``steps200_wrong`` at ss_cold
     - missed, 20 wrong codes at ss_cold (37 on f38bc7c), CI run of a885564 (stretch)
   * - M4
     - A T/H row loaded by a fixed capacitor cannot fail, since a 6 mV settling error alone needs a
       tracking time constant beyond the 0.8 ns row.
     - serious
     - The T/H's configuration lists the T/H and the array, both extracted, with the E_k gates
       driven through rppd as in the macro.
     - rows ``th_step`` and ``th_tau`` of ``signoff/fogtiq_th.toml`` at every corner, and its
       planted fault (a slipped decimal point in the switch's length)
     - met, step error 0.07, 0.29 and 0.13 mV at tt, ss_cold and ff_hot, extracted T/H and array, CI run of 0576816; the planted width slip is caught by the row
   * - M6
     - A host's clock-gating cell stops clk low, so a clock-start row that idles high does not
       cover it.
     - moderate
     - The clock-start row idles high in one run and low for 1 us in another.
     - own rows ``clock_start_high`` and ``clock_start_low`` at every corner
     - met, 0 samples at every corner for both idle levels, CI run of 0576816; the power-down
       half (trk and eq held high while en is low) is held by the wake-up bench, whose front end
       tracks from en rising, met, settling from en rising 0.90, 1.25 and 2.60 us at tt, ss_cold and ff_hot, CI run of
       d28e0af
   * - M1
     - Stopping the regulator through its start-up node restarts the bias or skips the soft
       start, so a short en-low pulse could overshoot the rail.
     - serious
     - sg13_hv power-down devices driven from the VIN-level en: one in series with the kick, one
       from vramp to vss, the pass gate pulled to VIN and vreg to vss; su stays the bias's own.
     - own rows ``power_down_vin`` at tt and ``wake_peak`` at every corner (en-low pulses of 20
       and 200 ns with clk running), and the planted fault ``ldo_kick_gate``
     - met, 0.0006 uA from VIN with en low at tt, vreg peak 1.225 V at most (ss_cold) after
       wake-up and both pulses, and the planted fault caught at 74.0 uA, CI run of 23fdc1d
   * - M2
     - The encoder keeps clocking in power-down, which the co-simulation does not show.
     - serious
     - The clock generator's input stage gates clk with en and clocks the encoder through a new
       output, en low clears dout, and the row adds the flow's clocked-off draw.
     - own rows ``power_down_dvdd`` at tt and ``power_down_dout`` at every corner
     - met, 0.048 uA from dvdd at tt with the encoder's 0.057 uA from the flow's power report,
       and no dout bit raised while en is low at any corner, CI run of 23fdc1d
   * - M3
     - The drawn regulator's phase margin would still run on its schematic leaves.
     - serious
     - fogtiq_ldo has pins for its divider tap and its feedback input, joined one level up, and
       ``ldo_loop`` instantiates the block; the Miller fault rebuilds the LDO's GDS.
     - row ``ldo_pm`` on the extracted regulator, ``ldo_pm_block`` of ``signoff/fogtiq_ldo.toml``,
       and the Miller fault caught on both
     - met, 63.7 to 86.5 degrees on the extracted regulator at the three corners, and the Miller
       fault caught at 6.4 degrees on both configurations, CI run of 23fdc1d
   * - M5
     - A clocked whole-circuit wake-up row would break the CI budget.
     - serious
     - The wake-up figure is the rail's settling time from en, on a short bench without the SAFF
       bank or co-simulation, plus the clock-start count; one whole-circuit run is made outside
       CI.
     - own row ``wake_settle`` at every corner, ``make wake-whole`` at tt, the CPU table of the
       README
     - wake-up met, 2.61 us at most (ff_hot), CI run of 23fdc1d; the whole-circuit run at tt read
       its first right code 0.785 us after en rose (``make wake-whole`` on 23fdc1d); the CI time
       budget is missed, 269 CPU minutes in the CI run of 23fdc1d, and stands in
       ``signoff/pending``
   * - P1
     - The device-voltage bench wrote every node on a 5 ns grid with output interpolation and held
       clk high, so the clock generator's inner nodes, which move only at 100 ps edges, were never
       seen; its figures were lower bounds.
     - serious
     - Every node is read at the simulator's own time points, with clk running at 100 MS/s in
       windows around the end of the VIN ramp and each en edge, and en edges in both clk phases.
       The worst-pair search fails when a class has no device. Three design attempts followed
       (failure notes 11.11 to 11.14): a smaller M1 in the enable and a slower fall of track_req
       in the clock generator were kept; a half-size M18 and a dummy on shift_b, which cost the
       200 MS/s track phase at ss_cold, and a slower sense-amplifier precharge were not.
     - own rows ``device_lv`` and ``device_hv`` at every corner, and the unit tests of the
       worst-pair search
     - missed at every corner but device_hv at ss_cold, 1.410, 1.353 and 1.525 V across a thin-oxide device and 3.511, 2.680 and 3.647 V across a thick-oxide one at tt, ss_cold and ff_hot, clean-clone CI run of 23fdc1d (failure note 11.14); both rows stand in
       ``signoff/pending`` with what sets them: at ff_hot the rails sit at the ratings, at tt the
       first edges after en rises reach the array and sense amplifiers before the rail is up, and
       the sense amplifier's reset lifts the array's outputs in steady conversion
   * - P2
     - The regulator's enable ignored dvdd, so with dvdd off and en undriven near mid-rail the
       regulator could start and VIN draw crowbar current.
     - serious
     - A thick-oxide NMOS gated by dvdd in series with en's in ``fogtiq_ldo_enable``, and a
       0.4/50 um pull-down on en.
     - own rows ``undriven_vin`` at tt and ``undriven_vreg`` at every corner (dvdd at 0 V, en at
       0.6 V through 1 MOhm), and the power-down rows
     - met, 0.002 uA from VIN at tt (0.001 and 0.031 uA at ss_cold and ff_hot) and vreg at most
       17 uV (ff_hot), with the power-down rows met, CI run of 23fdc1d; before the change the bench read 1.7 uA at tt, and at ff_hot the
       regulator started and drew 1.2 mA (failure note 11.6)
   * - P3
     - en was not timed to clk, so an en edge could cut a clock phase short or release the
       register's clear inside its recovery time.
     - serious
     - A clock-gating latch on en inside ``fogtiq_clk``, transparent while clk is high, and a new
       output en_enc for the encoder's clear, which falls with en and rises at a clk rise half a
       cycle before the first capture.
     - own row ``en_runts`` at every corner (en edges at eight phases of clk, with the extracted
       loads), and the row ``encoder_release`` of the Icarus reset test (en released at 24 phases
       of clk)
     - met, no pulse cut short at any corner, en_enc rising 4.36 to 4.79 ns before the first
       capture, and no failed release, CI run of 23fdc1d; before the change the bench read 7 runts at every corner and the
       reset test 35 failed releases (failure note 11.8)
   * - P4
     - The wake-up settling was measured against the rail's own last value, so a rail that never
       started passed both wake-up rows.
     - serious
     - The rail's regulated value comes from an operating point with en high in the same deck,
       settling is measured to a 4 mV band around it, and a final value outside it is an error.
     - own rows ``wake_settle`` and ``wake_settled`` at every corner, and the unit tests of
       ``settling`` (a flat rail at 0 V, a known settling time, a wrong final value and a rail
       still moving, each of which but the second must fail)
     - met, settling 0.86, 1.24 and 2.61 us and the settled rail 2.59, 1.10 and 0.02 mV from its
       regulated value at tt, ss_cold and ff_hot, CI run of 23fdc1d
   * - P5
     - Figures in the documents came from other runs than the ones they named, and unmet
       figures were missing from ``signoff/pending``.
     - serious
     - The README's results and the datasheet's sections on power-down, wake-up and device
       voltages come from the CI run they name; the plan's missed budgets and the crossings'
       SAFF cases stand in ``signoff/pending``.
     - the figures read against that run's ``spec/table.md``
     - met: the README's results, block and CPU tables and the datasheet's figures come from the
       clean-clone CI run of 23fdc1d or from ``make datasheet-benches``, ``make crossings`` and
       ``make wake-whole`` on that commit, each naming it; the datasheet's comparisons with
       earlier designs (the clock start without the hold-phase load, the model with the width
       slip) and the VIN-ripple run name the older commits they were made on
   * - P6
     - The power-down fault's text named another slip than the one it made, a unit test applied
       the planted encoder patch, the SAFF bank's dvdd ran on one Metal1 line, the regulator's
       input trio and divider were not centred for every finger count, and the T/H bench drove
       eq with trk's own timing.
     - moderate
     - The power-down fault is now the kick device gated by su; the unit test that applied the
       encoder patch is removed. The three layout and bench items go with the assembled front
       end.
     - the planted fault ``ldo_kick_gate`` on the VIN power-down row
     - the fault caught, 74.0 uA from VIN at tt, CI run of 23fdc1d; the layout items and the T/H bench's drive are
       not done
   * - P7
     - The buck converter's ripple on VIN, 100 mV at 3.1 MHz, moved the 320-cycle ramp's DNL to
       0.867 LSB and INL to 0.678 LSB at tt.
     - serious
     - A regulator whose rail does not follow VIN above the loop's bandwidth, with rejection
       rows at 1, 3 and 10 MHz.
     - the rejection rows, to be added with that regulator
     - not done
