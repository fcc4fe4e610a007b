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

RESULTS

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

RUNTIME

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
