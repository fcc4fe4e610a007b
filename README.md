# fogtiq

fogtiq is a 4-bit, 100 MS/s flash ADC hard macro for IHP SG13G2 that digitizes the output-voltage
error of a digital buck controller. It has no resistor ladder and no analog comparator. Fifteen
threshold-inverter quantizers (TIQ) set their switching points by their Wn/Wp ratios, from 0.432 to
0.768 V in 24 mV steps. A TIQ switching point follows its supply, so the array runs from its own
1.2 V rail, made from the 2.5 to 3.45 V battery rail by an LDO on sg13_hv devices. This keeps the
transitions still while VIN moves, and leaves temperature and process to shift them as an offset and
gain error that the code widths do not see.

## 1 Block diagram

The signal path is shown below. Every block is transistors except the encoder, which is
synthesizable SystemVerilog.

```
 ain --[fogtiq_th: sg13_hv gate, 4 pF cap_cmim]--hold--> fogtiq_tiq: 15 quantizers q01..q15
                ^ trk, trk_b (0 to vin)                       + 15 gain inverters g01..g15
                |                                                     | (q_k, g_k)
 clk --[fogtiq_clk]--- sae ------------------------------> fogtiq_saff: 15 StrongARM latches
                                                                      | t01..t15
 rst_n ---------------------------------------------------> fogtiq_encoder --> dout[3:0]

 vin, vref --[fogtiq_ldo: bias, soft start, two-stage amplifier, PMOS pass]--> vreg (1.2 V)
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
| rst_n | input | dvdd | asynchronous active-low reset of the output register |
| dout[3:0] | output | dvdd | output code, registered on the clk fall one cycle after its sample |

## 2 Results

The table below is `spec/table.md` of the `signoff run signoff/fogtiq.toml` that `.ci/run` made on
a clean clone of commit 45daefe. Every figure in it comes from the schematic, with estimated wire
loads and no extracted layout, including the mismatch rows whose text names the extracted array. The
run's verdict was `SIGNOFF OPEN`. Each row that is not measured stands in `signoff/pending` with its
reason, and the drawn array, the model, the encoder's bench and flow, and the planted faults are not
built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest DNL magnitude of the whole circuit on the 100 MS/s ramp at the typical corner | at most 0.5 | 0.1299 | LSB | tt | 0.1299 | 0.1299 | met on the schematic |
| Largest endpoint INL magnitude of the whole circuit on the 100 MS/s ramp at the typical corner | at most 0.75 | 0.1243 | LSB | tt | 0.1243 | 0.1243 | met on the schematic |
| Missing codes of the whole circuit on the 100 MS/s ramp at the typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest DNL magnitude of the whole circuit on the 100 MS/s ramp | at most 0.5 | 0.2632 | LSB | ss_cold | 0.0628 | 0.2632 | met on the schematic |
| Largest endpoint INL magnitude of the whole circuit on the 100 MS/s ramp | at most 0.75 | 0.2632 | LSB | ss_cold | 0.1004 | 0.2632 | met on the schematic |
| Missing codes of the whole circuit on the 100 MS/s ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Draw from VIN over the ramp at 100 MS/s | at most 4 | 1.8697 | mW | tt | 1.8697 | 1.8697 | met on the schematic |
| Mid-scale transition shift as VIN sweeps from 2.5 to 3.45 V | at most 8 | 2.02 | mV | tt | 1.01 | 2.02 | met on the schematic |
| Mid-scale transition shift from -40 to 125 C | at most 64 | 37.42 | mV | tt | 37.42 | 37.42 | met on the schematic |
| LDO phase margin at the array's least and greatest draw and capacitance | at least 45 | 59.679 | deg | tt | 59.679 | 97.008 | met on the schematic |
| Time from the start of a 10 us VIN ramp until the rail stays within 1.17 to 1.23 V | at most 20 | 7.3391 | us | ss_cold | 4.6003 | 7.3391 | met on the schematic |
| Highest rail voltage during start-up from the VIN ramp | at most 1.32 | 1.21 | V | tt | 1.2071 | 1.21 | met on the schematic |
| Transition 1 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 3.2185 | mV | tt, sigma of 30 samples | 3.2185 | 3.2185 | met on the schematic |
| Transition 2 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 4.0479 | mV | tt, sigma of 30 samples | 4.0479 | 4.0479 | met on the schematic |
| Transition 3 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.7503 | mV | tt, sigma of 30 samples | 2.7503 | 2.7503 | met on the schematic |
| Transition 4 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.0157 | mV | tt, sigma of 30 samples | 2.0157 | 2.0157 | met on the schematic |
| Transition 5 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.9585 | mV | tt, sigma of 30 samples | 1.9585 | 1.9585 | met on the schematic |
| Transition 6 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.7152 | mV | tt, sigma of 30 samples | 2.7152 | 2.7152 | met on the schematic |
| Transition 7 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.2368 | mV | tt, sigma of 30 samples | 2.2368 | 2.2368 | met on the schematic |
| Transition 8 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.4014 | mV | tt, sigma of 30 samples | 2.4014 | 2.4014 | met on the schematic |
| Transition 9 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.3272 | mV | tt, sigma of 30 samples | 2.3272 | 2.3272 | met on the schematic |
| Transition 10 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 2.25 | mV | tt, sigma of 30 samples | 2.25 | 2.25 | met on the schematic |
| Transition 11 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.9425 | mV | tt, sigma of 30 samples | 1.9425 | 1.9425 | met on the schematic |
| Transition 12 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.8457 | mV | tt, sigma of 30 samples | 1.8457 | 1.8457 | met on the schematic |
| Transition 13 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.6412 | mV | tt, sigma of 30 samples | 1.6412 | 1.6412 | met on the schematic |
| Transition 14 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.5727 | mV | tt, sigma of 30 samples | 1.5727 | 1.5727 | met on the schematic |
| Transition 15 of the extracted array, sigma over fixed-seed mismatch samples | at most 6 | 1.2247 | mV | tt, sigma of 30 samples | 1.2247 | 1.2247 | met on the schematic |
| Largest distance between a model transition and the extracted array's at the same corner | at most 6 |  | mV |  |  |  | not measured |
| ENOB of the model for a 1 MHz sine | at least 3.5 |  | bit |  |  |  | not measured (stretch) |
| SNDR of the model for a 1 MHz sine | no limit |  | dB |  |  |  | not measured (stretch) |
| Missing codes of the whole circuit on the ramp at 200 MS/s | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic (stretch) |
| Largest DNL magnitude of the whole circuit on the ramp at 200 MS/s | at most 0.5 | 0.3636 | LSB | ss_cold | 0.3636 | 0.3636 | met on the schematic (stretch) |
| Failed checks of the self-checking encoder bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs still unknown after reset in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| Clock period that the encoder is timed at | at most 10 |  | ns |  |  |  | not measured |
| Timing derate, early and late | at least 5 |  | % |  |  |  | not measured |
| Worst setup slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| Routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Held-value error on the first hold after a 0.36 V step, either direction | at most 6 | 4.9114 | mV | ss_cold | 2.895 | 4.9114 | met on the schematic |
| Tracking time constant with the array on the hold node | at most 0.8 | 0.5088 | ns | ss_cold | 0.4347 | 0.5088 | met on the schematic |

The last two rows are the project's own. They hold the track-and-hold's first held value after a
0.36 V step, in either direction, and its tracking time constant with the array on the hold node.
The figures of each block's own bench are in the block figures under `doc/`.

## 3 Running it

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, which judges every bench against the specification's limits |
| ngspice 45 | every transistor bench, with the encoder in d_cosim |
| xschem | netlists the leaf cells |
| Icarus Verilog | the encoder for co-simulation |
| Python 3 with numpy, pytest and matplotlib | measurement scripts and their tests (installed by `make`) |
| ihp-sg13g2 under `$PDK_ROOT` | models and xschem symbols |

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every
item still failing stands in `signoff/pending`, each with its figure and reason.

The two commands are:

| Command | What it does |
|---|---|
| `make` | builds the netlists and the encoder and runs the 100 MS/s ramp at the typical corner, printing its figures |
| `make test` | builds everything from source, runs the unit tests, and runs `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what is missing and calls `make test`. `make sizing` reruns the quantizer sizing,
`make schematics` rewrites the generated leaf schematics, and `make blocks` runs each block's short
bench at tt and ss_cold. None of these is part of CI.

One `signoff sim signoff/fogtiq.toml ramp --corner C` at commit d57c28d, which has the same
circuits as 45daefe, used the CPU time below. Five simulations ran side by side on the 8-core
machine.

| Corner | CPU time of one ramp |
|---|---|
| tt | 14 min 17 s |
| ss_cold | 13 min 57 s |
| ff_hot | 13 min 42 s |

The whole `.ci/run` of commit 45daefe, from a clean clone with an empty HOME, took 14 min 37 s of wall
time and 76 min of CPU time on the same machine.

## 4 Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, and the two scripts that write the LDO and SAFF leaves |
| `spice/` | blocks above the leaves, and the top `fogtiq` |
| `rtl/` | the encoder and its co-simulation wrapper |
| `benches/` | ngspice decks and their post-processing scripts |
| `python/fogtiq/` | measurement code and the sizing script, tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, block figures, quantizer sizes and design failures |
