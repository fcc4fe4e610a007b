# fogtiq

fogtiq is a 4-bit, 100 MS/s flash ADC hard macro for IHP SG13G2 that digitizes the output-voltage
error of a digital buck controller. It has no resistor ladder and no analog comparator. Fifteen
threshold-inverter quantizers (TIQ) set their switching points by their Wn/Wp ratios, from 0.432 to
0.768 V in 24 mV steps. A TIQ switching point follows its supply, so the array runs from its own
1.2 V rail, made from the 2.5 to 3.45 V battery rail by an LDO on sg13_hv devices. This keeps the
transitions still while VIN moves, and leaves temperature and process to shift them as an offset and
gain error that the code widths do not see.

A quantizer carries about 1 uA and cannot slew back from the far rail within one 10 ns cycle, so
each slot of the array also has an equalizing switch E_k. While the track-and-hold tracks, E_k ties
the quantizer's output q_k to its gain inverter's output g_k, and the pair settles at its own
transition point. When E_k opens with the sample, the pair only has to grow q_k - g_k from near
zero.

The datasheet, `doc/datasheet.rst`, describes the design, pins, timing and operating range, and
gives the electrical characteristics at every corner, the model, the layout and what verifies each
part.

## 1 Block diagram

The signal path is shown below. Every block is transistors except the encoder, which is
synthesizable SystemVerilog. Every analog block is drawn, with a Magic layout in `layout/`, and
every whole-circuit bench simulates the five extracted netlists.

```
 ain --[fogtiq_th, drawn: sg13_hv gate, 4 pF cap_cmim]--hold--> fogtiq_tiq, drawn: 15 quantizers q01..q15
                ^ trk, trk_b (0 to vin)                           + 15 gain inverters g01..g15
                |                                                 + 15 equalizing switches E_k
                |        eq, eq_b (trk, trk_b, slow opening edge) --^        | (q_k, g_k)
 clk --[fogtiq_clk, drawn,  ]-- sae pulse ---------------------> fogtiq_saff, drawn: 15 StrongARM latches
 en ---[ clk gated by en     ]-- clk_enc -------------------+                 | t01..t15
       [ through a latch,    ]-- en_enc (clears dout) ------+                 |
 rst_n ----------------------------------------------------+----> fogtiq_encoder --> dout[3:0]

 vin, vref, en, dvdd --[fogtiq_ldo, drawn: enable level shifter gated by dvdd, bias, soft start, two-stage amplifier,
                  PMOS pass, 40 pF cap_cmim, hold-phase load switched by eq_b]--> vreg (1.2 V)
```

The macro has the pins below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 2.5 to 3.45 V | battery rail, feeds the LDO and the track-and-hold drivers |
| dvdd | supply | 1.08 to 1.32 V | clock input, SAFF bank and encoder |
| vss | ground | 0 V | common ground |
| vref | input | 0.600 V | LDO reference |
| ain | input | 0.30 to 0.90 V | analog input, about 4 pF when tracking |
| clk | input | dvdd | sample clock, 100 MHz, sampled on the falling edge |
| en | input | dvdd | high to convert, low for power-down: the LDO stops, the T/H tracks, the clock is gated and dout reads 0. en reaches the clock gate and the output register's clear through latches timed to clk, so the first and last gated phases are whole. An internal pull-down of about 2 uA reads an undriven en as low, and the LDO also stays off while dvdd is low |
| rst_n | input | dvdd | asynchronous active-low reset of the output register |
| dout[3:0] | output | dvdd | output code, registered on the clk fall one cycle after its sample |

## 2 Results

The table below is `spec/table.md` of the `signoff run signoff/fogtiq.toml` that `.ci/run` made on a
clean clone of commit 23fdc1d with an empty HOME. Every bench simulates the five analog blocks
(the regulator, the TIQ array, the track-and-hold, the SAFF bank and the clock generator) from the
netlists that signoff extracted from their layouts, capacitance only. The mismatch rows simulate
the extracted array alone. The model rows come from the real-number model, whose parameters the
model bench takes from the extracted blocks at each corner, and the encoder rows from logic
simulation and the OpenROAD flow. The run's verdict was `SIGNOFF OPEN` on `signoff/fogtiq.toml`,
since the two device-voltage rows are missed and stand in `signoff/pending` with their figures,
and `SIGNOFF PASS` on the five block configurations. Every binding row of the specification was
met at every corner. `signoff/pending` also holds the CI time budget of section 3, two budgets of
the design plan, the sense-amplifier cases of the crossings and the linearity under VIN ripple,
none of which this run judges.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest DNL magnitude of the whole circuit on the 100 MS/s ramp at the typical corner | at most 0.5 | 0.129 | LSB | tt | 0.129 | 0.129 | met |
| Largest endpoint INL magnitude of the whole circuit on the 100 MS/s ramp at the typical corner | at most 0.75 | 0.172 | LSB | tt | 0.172 | 0.172 | met |
| Missing codes of the whole circuit on the 100 MS/s ramp at the typical corner | at most 0 | 0 |  | tt | 0 | 0 | met |
| Largest DNL magnitude of the whole circuit on the 100 MS/s ramp | at most 0.5 | 0.129 | LSB | tt | 0.1245 | 0.129 | met |
| Largest endpoint INL magnitude of the whole circuit on the 100 MS/s ramp | at most 0.75 | 0.1968 | LSB | ff_hot | 0.1111 | 0.1968 | met |
| Missing codes of the whole circuit on the 100 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met |
| Draw from VIN over the ramp at 100 MS/s | at most 4 | 3.5053 | mW | tt | 3.5053 | 3.5053 | met |
| Mid-scale transition shift as VIN sweeps from 2.5 to 3.45 V | at most 8 | 4.04 | mV | ss_cold | 0 | 4.04 | met |
| Mid-scale transition shift from -40 to 125 C | at most 64 | 28.31 | mV | tt | 28.31 | 28.31 | met |
| LDO phase margin at the array's least and greatest draw and capacitance | at least 45 | 63.67 | deg | ff_hot | 63.67 | 86.478 | met |
| Time from the start of a 10 us VIN ramp until the rail stays within 1.17 to 1.23 V | at most 20 | 6.9096 | us | ss_cold | 4.6844 | 6.9096 | met |
| Highest rail voltage during start-up from the VIN ramp | at most 1.32 | 1.2097 | V | tt | 1.2077 | 1.2097 | met |
| Transition 1 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.1291 | mV | tt, sigma of 30 samples | 2.1291 | 2.1291 | met |
| Transition 2 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 3.166 | mV | tt, sigma of 30 samples | 3.166 | 3.166 | met |
| Transition 3 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 3.0719 | mV | tt, sigma of 30 samples | 3.0719 | 3.0719 | met |
| Transition 4 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.7718 | mV | tt, sigma of 30 samples | 2.7718 | 2.7718 | met |
| Transition 5 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.4652 | mV | tt, sigma of 30 samples | 2.4652 | 2.4652 | met |
| Transition 6 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.2521 | mV | tt, sigma of 30 samples | 2.2521 | 2.2521 | met |
| Transition 7 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.1915 | mV | tt, sigma of 30 samples | 2.1915 | 2.1915 | met |
| Transition 8 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.4579 | mV | tt, sigma of 30 samples | 2.4579 | 2.4579 | met |
| Transition 9 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.2989 | mV | tt, sigma of 30 samples | 2.2989 | 2.2989 | met |
| Transition 10 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.3839 | mV | tt, sigma of 30 samples | 2.3839 | 2.3839 | met |
| Transition 11 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.8619 | mV | tt, sigma of 30 samples | 1.8619 | 1.8619 | met |
| Transition 12 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.9868 | mV | tt, sigma of 30 samples | 1.9868 | 1.9868 | met |
| Transition 13 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.6605 | mV | tt, sigma of 30 samples | 1.6605 | 1.6605 | met |
| Transition 14 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.454 | mV | tt, sigma of 30 samples | 1.454 | 1.454 | met |
| Transition 15 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.7103 | mV | tt, sigma of 30 samples | 1.7103 | 1.7103 | met |
| Largest distance between a model transition and the extracted array's at the same corner | at most 6 | 1.881 | mV | tt | 1.881 | 1.881 | met |
| ENOB of the model for a 1 MHz sine | at least 3.5 | 3.967 | bit | tt | 3.967 | 4.002 | met (stretch) |
| SNDR of the model for a 1 MHz sine | no limit | 25.644 | dB | tt | 25.641 | 25.849 | measured (stretch) |
| Missing codes of the whole circuit on the ramp at 200 MS/s | at most 0 | 0 |  | ss_cold | 0 | 0 | met (stretch) |
| Largest DNL magnitude of the whole circuit on the ramp at 200 MS/s | at most 0.5 | 0.76 | LSB | ss_cold | 0.76 | 0.76 | missed (stretch) |
| Failed checks of the self-checking encoder bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs still unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock period that the encoder is timed at | at most 10 | 10 | ns | tt | 10 | 10 | met |
| Timing derate, early and late | at least 5 | 5 | % | tt | 5 | 5 | met |
| Worst setup slack at the slow corner | at least 0 | 1.753 | ns | tt | 1.753 | 1.753 | met |
| Worst hold slack at the slow corner | at least 0 | 0.828 | ns | tt | 0.828 | 0.828 | met |
| Worst setup slack at the fast corner | at least 0 | 2.384 | ns | tt | 2.384 | 2.384 | met |
| Worst hold slack at the fast corner | at least 0 | 0.152 | ns | tt | 0.152 | 0.152 | met |
| Routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Samples from the first clk fall up to the last wrong code, after clk idled high | at most 4 | 0 |  | tt | 0 | 0 | met |
| Samples from the first clk fall up to the last wrong code, after clk stood low for 1 us | at most 4 | 0 |  | tt | 0 | 0 | met |
| Draw from VIN with en low and clk running | at most 1 | 0.0006 | uA | tt | 0.0006 | 0.0006 | met |
| Draw from dvdd with en low and clk running, plus the encoder's clocked-off draw from the flow's power report | at most 1 | 0.0482 | uA | tt | 0.0482 | 0.0482 | met |
| Samples in which any dout bit rises while en is low | at most 0 | 0 |  | tt | 0 | 0 | met |
| Draw from VIN with dvdd at 0 V and en undriven (0.6 V through 1 MOhm) | at most 1 | 0.0015937 | uA | tt | 0.0015937 | 0.0015937 | met |
| Highest rail voltage with dvdd at 0 V and en undriven | at most 0.05 | 1.7472e-05 | V | ff_hot | 1.4511e-09 | 1.7472e-05 | met |
| Pulses on sae, trk, eq or clk_enc shorter than 90% of their steady width, en edges at eight phases of clk | at most 0 | 0 |  | tt | 0 | 0 | met |
| Time from en rising until vreg stays within 4 mV of its regulated value, front end tracking | at most 10 | 2.608 | us | ff_hot | 0.858 | 2.608 | met |
| Settled rail after en rises against its regulated value from an operating point with en high | at most 4 | 2.585 | mV | tt | 0.023 | 2.585 | met |
| Highest rail voltage during wake-up and after en-low pulses of 20 ns and 200 ns with clk running | at most 1.32 | 1.225 | V | ss_cold | 1.2147 | 1.225 | met |
| Largest voltage across two terminals of any thin-oxide MOS over start-up, power-down and wake-up | at most 1.32 | 1.525 | V | ff_hot | 1.3528 | 1.525 | missed |
| Largest voltage across two terminals of any thick-oxide MOS over start-up, power-down and wake-up | at most 3.45 | 3.647 | V | ff_hot | 2.6796 | 3.647 | missed |
| Releases of en, at every phase of clk, after which dout leaves 0 early or misses the first captured code in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Samples of the 100 MS/s steps whose code differs from the code of the same level held | at most 0 | 0 |  | tt | 0 | 0 | met |
| Samples of the 200 MS/s steps whose code differs from the code of the same level held | at most 0 | 36 |  | ss_cold | 36 | 36 | missed (stretch) |

The steps, clock-start, power-down, undriven, en-phase, wake-up, device-voltage and
encoder-release rows are the project's own. The steps rows count the samples whose code differs
from the code that the same level gives when it is held, with levels at the corner's code centres
that change every sample by up to full scale and by one LSB about mid-scale, in both directions.
The clock-start rows count the samples from the first clk fall up to the last wrong code after clk
has idled high, and after it has stood low for 1 us, with ain alternating every sample between the
corner's code 1 and code 14 centres. The steps, clock-start and power-down benches take dout from
the encoder's RTL, replayed in Icarus on the t lines, clk_enc, en_enc and rst_n that the run
recorded. The power-down rows hold the draws with en low and clk running, the encoder's
clocked-off draw from the flow's power report included, and dout while en is low. The undriven
rows hold the VIN draw and the rail with dvdd at 0 V and en held at 0.6 V through 1 MOhm. The
en-phase row counts the pulses on sae, trk, eq and clk_enc cut short by en edges at eight phases of
clk, and the encoder-release row the releases of en, at 24 phases of clk, after which the Icarus
reset test reads a wrong or early first code. The wake-up rows hold the rail's settling from en
rising into 4 mV of its regulated value, taken from an operating point with en high in the same
deck, the distance of the settled rail from that value, and the rail's peak, also after en-low
pulses of 20 and 200 ns with clk running. The device-voltage rows hold the largest voltage across
any two terminals of every MOS over start-up from a VIN ramp, power-down and wake-up, read at the
simulator's own time points with clk running in windows around each VIN and en edge. Rows marked
stretch gate nothing.

Each drawn block has a configuration of its own, and in the same CI run each of them,
`signoff run signoff/BLOCK.toml`, ended `SIGNOFF PASS` with zero DRC errors in the kit's deck, an
LVS match and its planted faults caught. Their rows are below, each on the extracted block with its
real load at the three corners. The drawn area of the macro's analog blocks is their sum; the
encoder is the flow's block and is not in it.

| Block | Area (um2) | Wiring (fF) | Row | Limit | Worst |
|---|---|---|---|---|---|
| fogtiq_tiq | 2,798 | 188 | DC DNL on an ideal 1.2 V rail, E_k open (LSB) | at most 0.5 | 0.153 (ss_cold) |
| fogtiq_th | 3,007 | 47 | Held-value error after a 0.36 V step, with the extracted array (mV) | at most 6 | 0.29 (ss_cold) |
| fogtiq_saff | 3,370 | 297 | Decision time at 313 mV, the least pair difference of an input 0.5 mV from a transition (ns) | at most 1 | 0.871 (ss_cold) |
| fogtiq_clk | 3,345 | 216 | sae rise to trk rise, with the extracted T/H, array and SAFF bank (ns) | at least 1.2 | 1.32 (ff_hot) |
| fogtiq_ldo | 53,887 | 820 | Phase margin at the array's least and greatest draw, on the extracted regulator (degrees) | at least 45 | 63.7 (ff_hot) |
| Sum of the drawn blocks | 66,407 | | | | |

The array's two kit rules, measured on its GDS by `layout/kit_rules.py`, are 4.7 um from N+ to a
substrate tie (LU.b: 20 um) and 0.85 um beside a wide Metal1 line (0.22 um). The layouts are below,
each drawn by its script in `layout/` from the sizes in the block's netlist.

![fogtiq_tiq layout](doc/plots/fogtiq_tiq_layout.png)

![fogtiq_th layout](doc/plots/fogtiq_th_layout.png)

![fogtiq_saff layout](doc/plots/fogtiq_saff_layout.png)

![fogtiq_clk layout](doc/plots/fogtiq_clk_layout.png)

![fogtiq_ldo layout](doc/plots/fogtiq_ldo_layout.png)

The datasheet gives the figures of every corner, and the crossings of the specification's ranges
are in `doc/crossings.rst`.

## 3 Running it

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, which judges every bench against the specification's limits |
| ngspice 45 | every transistor bench, with the encoder in d_cosim |
| xschem | netlists the leaf cells |
| Icarus Verilog | the encoder for co-simulation, the model, the encoder testbench and reset test |
| OpenROAD-flow-scripts with OpenROAD and Yosys | the encoder's flow for sg13g2_stdcell (`$FLOW_HOME`, default `/opt/orfs/flow`) |
| Magic | draws the five analog blocks from their Tcl scripts |
| Python 3 with numpy, pytest, matplotlib and klayout | measurement scripts, the kit-rule script and their tests (installed by `make`) |
| ihp-sg13g2 under `$PDK_ROOT` | models, xschem symbols and Magic's technology |

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every
item still failing stands in `signoff/pending`, each with its figure and reason.

The two commands are:

| Command | What it does |
|---|---|
| `make` | builds the netlists, the five drawn blocks' GDS and the encoder and runs the 100 MS/s ramp at the typical corner, printing its figures |
| `make test` | builds everything from source, runs the unit tests, prints the two kit rules measured on the array, and runs `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what is missing and calls `make test`. `make sizing` reruns the quantizer sizing,
`make layout` redraws every drawn block and its picture, `make blocks` runs each block's short bench at tt and
ss_cold, `make crossings` runs them at the crossings of the specification's ranges,
`make datasheet-benches` runs the VIN rejection and noise benches, `make wake-whole` runs the
whole circuit once from en rising with clk running at tt, `make flow` runs the encoder's flow
by hand, and `make plots RUN=...` redraws the datasheet's plots from the last sign-off run. None of
these is part of CI.

Three benches entered the whole-macro configuration with the safe modes. Run on their own before
they were added (`signoff sim`, one corner at a time, CPU by `time` with the five blocks'
extraction included), `undriven` took about 0.4 CPU minutes a corner, `en_phase` about 1.5 and the
clocked `device_voltage` about 2 at tt.

The whole `.ci/run` of commit 23fdc1d, from a clean clone with an empty HOME, took 44 min 56 s of
wall time on the 8-core machine and 266 min 57 s of user plus 1 min 56 s of system CPU time by
`time`: 269 CPU minutes. Beside it ran two datasheet runs of `make` outside CI, one or two
simulations at a time, whose CPU is not in that figure. The clean-clone runs of commits d28e0af,
e92b686 and 4947711 took 273, 282 and 297 minutes; 282 was the figure when the safe modes began.
Two later clean-clone runs, nothing else running, read 266 CPU minutes on commit d7ad560
(documents only) and 232 (230 min 17 s user plus 1 min 42 s system, 35 min 35 s wall) on commit
f1aa23a, whose changes since 23fdc1d are a schematic comment and a measurement refactor that gives
the same instants; their results tables match that of 23fdc1d line for line, so the spread between
runs of the same circuit is about 35 minutes. The 269 minutes are still over the budget of 200 minutes that would let a 2-core machine finish
within CI's 120 minutes, so the budget stands unmet in `signoff/pending`. Against 4947711, the
model bench's block run and the steps benches' code-centre runs now take 10 mV steps, and the
en-phase bench trapezoidal integration, which saved about 20 minutes (failure note 11.15). No log
of the run printed a time-reversal error. The table below gives the CPU minutes of each
configuration's benches (configuration and bench) and of its checks (configuration alone), read
from `/proc` every 2 s during that run by `python3 -m fogtiq.cputime build/signoff` (in
`python/`). A process's last reading can miss up to 2 s, and the build, the unit tests and the
kit-rule script are not in the table. Its total is 262 minutes.

| Configuration and bench | CPU minutes |
|---|---|
| fogtiq ramp | 86.6 |
| fogtiq midscale_vin | 29.2 |
| fogtiq wake_up | 22.7 |
| fogtiq ramp200 | 21.7 |
| fogtiq steps | 20.4 |
| fogtiq model | 19.4 |
| fogtiq clock_start | 11.8 |
| fogtiq midscale_temp | 9.8 |
| fogtiq power_down | 7.8 |
| fogtiq device_voltage | 7.4 |
| fogtiq steps200 | 5.3 |
| fogtiq en_phase | 3.8 |
| fogtiq | 3.2 |
| fogtiq_th | 1.8 |
| fogtiq_th th | 1.8 |
| fogtiq_clk | 1.4 |
| fogtiq_clk clk | 1.2 |
| fogtiq undriven | 0.9 |
| fogtiq_saff | 0.8 |
| fogtiq tiq_mismatch | 0.8 |
| fogtiq_ldo | 0.8 |
| fogtiq_saff saff_decision | 0.7 |
| fogtiq encoder_flow | 0.6 |
| fogtiq ldo_loop | 0.6 |
| fogtiq_ldo ldo_loop | 0.6 |
| fogtiq ldo_startup | 0.4 |
| fogtiq_tiq | 0.2 |
| fogtiq_tiq tiq_dc | 0.1 |
| fogtiq encoder | 0.0 |

The model bench's front-end agreement run takes only the grid points of the ramp within two points
of each model transition, its block run 61 samples 10 mV apart, and its rail run 30 cycles. What
remains lies mostly in runs whose rows fix their stimulus: the 100 MS/s ramp with its co-simulated
encoder, the mid-scale sweeps, the 200 MS/s ramp and the wake-up bench's clocked recovery after
each en-low pulse.

## 4 Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | blocks above the leaves, and the top `fogtiq` |
| `rtl/` | the encoder and its co-simulation wrapper |
| `model/` | the real-number model |
| `tb/` | the encoder testbench, the reset test and the model's stimulus harness |
| `flow/` | the encoder's OpenROAD flow script, configuration and constraints |
| `benches/` | ngspice decks, their post-processing scripts and the steps command |
| `layout/` | the Magic scripts of the drawn blocks, their shared painting procs, the picture script and the kit-rule script |
| `python/fogtiq/` | measurement code and the sizing script, tests in `tests/` |
| `signoff/` | the configurations, the locked limits and the pending list; the crossings configuration in `signoff/crossings/` |
| `tests/faults/` | the planted faults, each a patch |
| `doc/` | datasheet, design review, block figures, crossings, quantizer sizes and design failures |
