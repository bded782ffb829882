# divladder

divladder is a 10-bit, 10 MS/s current-mode R-2R DAC hard macro on IHP SG13G2
for the transmit baseband of a narrowband IoT radio. It is built from sg13_hv
MOS devices, rppd resistors and cmim capacitors only, runs from 3.0 V to 3.6 V
and from -40 °C to 85 °C, and drives the radio's reconstruction filter (5 pF in
parallel with 10 kΩ to VCM). Code 0 gives VCM and code 1023 gives
VCM − 1023/1024 V.

The ladder is made of 32 identical rppd units of 3 µm × 180 µm. Every leg ends
at a pair of transmission gates that steer its current either to the virtual
ground of the output amplifier (IOUT) or to the dump node (VCMF). Both nodes
sit at VCM, so the ladder draws the same 64 µA from VREF at every code. The
feedback resistor is one more unit of the same array, so the gain is a ratio of
units. It carries an always-on switch of the same unit device with half the MSB
switch resistance, so the common switch drop of the legs does not shorten the
full scale. A 6-bit offset trim and a 4-bit MSB weight trim take their steps
from VREF − VCM across unit resistors, so a trim found once at 27 °C holds over
temperature. Every gate line of the leg switches is loaded to the MSB's 64
units by dummy gates, so the ten drivers switch together.

```
 D[9:0] --> register --> drivers --> leg switches --+--> IOUT --> opamp --> OUT
 CLK ----->  10 dff       10          TG pairs      |              ^  |
                                        ^           +--> DUMP -- VCMF pin
 VREF ------------------------------> ladder_core (32 rppd units)  |  Rf || Cf
 TOS[5:0] --> trim_offset --> opamp first stage      IOUT <--------+--+
 TMSB[3:0] -> trim_msb -----> MSB leg switch node
 bias (constant-gm on one unit, start-up) --> opamp, trim_offset, trim_msb
```

## Results

Every figure below comes from transistors, simulated with `ladder_core`
drawn and extracted (C-only extraction, fingers merged by
`tools/merge_fingers.py`) and every other block as hand-written SPICE with
junction areas and estimated wire loads. signoff labels such mixed runs "on
the schematic". The table comes from one `.ci/run` on a clean clone of commit
b7a819e on 2026-12-25, except where the run column says otherwise. The
linearity rows have ten mismatch seeds at each corner.

| row | limit | worst | where | margin | run |
|---|---|---|---|---|---|
| convert_typical | ≤ 1 LSB | 0.319 LSB | tt | 0.681 LSB | signoff run |
| convert_corners | ≤ 2 LSB | 0.557 LSB | ss_hot | 1.44 LSB | signoff run |
| dnl | ≤ 0.9 LSB | 0.375 LSB | ss_hot, seed 10 | 0.525 LSB | signoff run, 50 runs |
| inl | ≤ 2 LSB | 0.467 LSB | ff_hot, seed 5 | 1.53 LSB | signoff run, 50 runs |
| zero_scale | ≤ 1 LSB | 0.474 LSB | ss_cold, seed 5 | 0.526 LSB | signoff run, 50 runs |
| zero_scale_pretrim (printed) | none | 2.90 LSB | ff_hot, seed 5 | | signoff run, 50 runs |
| offset_trim_step | ≤ 0.5 LSB | 0.346 LSB | ss_hot, seed 7 | 0.154 LSB | signoff run, 50 runs |
| dnl_stretch | ≤ 0.4 LSB | 0.375 LSB | ss_hot, seed 10 | 0.025 LSB | signoff run, 50 runs |
| full_scale (project) | 0.994 to 1.004 V | 0.99640 V | ff_cold, seed 1 | 2.4 mV | signoff run, 50 runs |
| superposition (project) | ≤ 0.05 LSB | 0.0031 LSB | ss_hot, seed 9 | 0.047 LSB | signoff run, 50 runs |
| settle | ≤ 80 ns | 91.3 ns | ss_hot | −11.3 ns, unmet | signoff run |
| phase_margin | ≥ 55° | 62.9° | ff_hot | 7.9° | signoff run |
| loop_gain_top (project) | ≥ 80 dB | 82.9 dB | ff_hot | 2.9 dB | signoff run |
| servo_offset_pm (project) | ≥ 55° | 68.9° | ff_cold | 13.9° | signoff run |
| servo_msb_pm (project) | ≥ 55° | 60.8° | ff_cold | 5.8° | signoff run |
| startup | 0.95 to 1.05 | 0.999998 | ss_hot | 0.05 | signoff run |
| noise | ≤ 200 µV | 63.6 µV | ss_hot | 136 µV | signoff run |
| power | ≤ 12 mW | 7.47 mW | tt | 4.53 mW | signoff run |
| carry_glitch (project) | ≤ 50 pV·s | 212 pV·s | ss_cold | −162 pV·s, unmet | signoff run |
| dnl_core (`signoff/core.toml`) | ≤ 0.9 LSB | 0.057 LSB | ff_cold | 0.843 LSB | signoff run, nominal devices |

The settle and carry_glitch rows miss their limits after three recorded
attempts each, and stand in `signoff/pending` with these figures.
`doc/failures.rst` gives what was tried. The model, the trim procedure and the
datasheet are not built yet and stand there too, and CI prints the list.

The noise figure is the small-signal noise of the static circuit at code 512
from `.noise`. ngspice has no periodic noise analysis, so the switching of the
register and drivers is not in it, and the figure is an estimate.

### Linearity bench and its checks

The linearity bench (`tb/linearity.sp`) finds both trims at 27 °C and 3.3 V,
then measures about 67 operating points at the corner and rebuilds every other
code by the ladder equation with the probed switch end of every leg
(`tools/superpose.py`). One run takes about 110 CPU s at tt on the schematic
and 125 s with the extracted core, and the slowest run of the CI run took
238 s of wall time with every core busy. In an earlier clean-clone run of
commit 9cd6bd8 the runs of seed 5 at ss_cold and ff_cold stopped inside one
operating point and passed their 12-minute time-out. The same deck of ss_cold
seed 5, copied from that run, finished in 165 s alone and in about 4 minutes in
each of six copies run at once, and both runs finished in the run of the table,
so the cause of that stop is not known. The bench's `minutes` went from 4 to 6.

`make linearity-long` sweeps all 1024 codes at tt for seeds 1 and 2 (about
33 CPU minutes a seed) on the same circuit as the table:

| seed | DNL, full sweep | DNL, bench | INL, full sweep | INL, bench |
|---|---|---|---|---|
| 1 | 0.1102 LSB | 0.1102 LSB | 0.2030 LSB | 0.2027 LSB |
| 2 | 0.1057 LSB | 0.1057 LSB | 0.0828 LSB | 0.0827 LSB |

The two agree within 0.0004 LSB, against 0.05 LSB.

`make linearity-rc` runs the bench once at tt on Magic's extraction with wire
resistance. It read 0.098 LSB of DNL (at 1015 to 1016) and 0.100 LSB of INL,
against 0.026 LSB and 0.130 LSB on the C-only extraction
(`signoff sim signoff/core.toml linearity --corner tt`, nominal devices). The
DNL differs by 0.072 LSB, more than the 0.05 LSB allowed, and the rebuild's
superposition check reads 0.124 LSB there, because the probes land on split
nets of the resistive netlist. This stands in `signoff/pending`.

### Mismatch

Every bench prints `ru_ohm`, a lone unit resistor at the corner. Over the ten
seeds of the CI run its spread is 0.078 % to 0.079 % at every corner, against
the 0.069 % expected of a 3 µm × 180 µm rppd unit. So mismatch reaches the
circuit.

## Layout

`layout/ladder_core.tcl` draws the core with the kit's Magic device generators:
34 rppd units in one row in common-centroid order with a dummy at each end,
the switch units in three tiers below, and the IOUT and DUMP buses on Metal2
to Metal5 to one sense point each. `make layout` builds the GDS under
`build/layout/`, checks every route against its budget
(`tools/route_budget.py`) and measures LU.b and the wide-metal spacing rules
on the GDS (`tools/kit_rules.py`). The kit's KLayout DRC is clean and LVS
matches in `signoff run signoff/core.toml` (152 devices, 185 790 µm²).

![ladder_core](doc/ladder_core_layout.png)

| route | resistance | budget | DNL share |
|---|---|---|---|
| DUMP route | 0.81 Ω | 1 Ω | 0.018 LSB |
| IOUT bus, left and right | 0.58 Ω, 0.40 Ω | 1 Ω | 0.012, 0.008 LSB |
| MSB leg wiring | 2.69 Ω | 4 Ω | 0.044 LSB |
| bit-8 leg wiring | 5.41 Ω | 8 Ω | 0.044 LSB |
| series link below VREF | 0.32 Ω | 3.05 Ω | 0.005 LSB |
| series links and buses, summed | | | 0.040 LSB of 0.05 |
| every route at once, legs included | | | 0.032 LSB of 0.05 |

The legs carry wiring in proportion to their switch units, so their budgets
scale as 4 Ω × 64 over the units and their effect is taken with all routes in
place at once.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V |
| CLK | input | 10 MHz sample clock, code taken on the rising edge |
| D[9:0] | input | straight binary code, D9 is the MSB |
| TOS[5:0] | input | offset trim, static, code 32 is the middle |
| TMSB[3:0] | input | MSB weight trim, static, code 8 is the middle |
| VREF | input | VCM + 1.0 V, ladder top |
| VCM | input | non-inverting input of the amplifier, no DC current |
| VCMF | input | dump return of the off legs and of the trim references |
| OUT | output | VCM down to VCM − 1 V into the rated load |

## Running it

The project needs `signoff`, the sign-off command installed on this machine,
ngspice with the IHP SG13G2 kit under `PDK_ROOT`, Magic, netgen and KLayout.
Only the last line of a `signoff run`, SIGNOFF PASS, is a sign-off. Today the
run of `signoff/dac.toml` ends SIGNOFF OPEN, because the items of
`signoff/pending` are still open.

| command | what it does |
|---|---|
| `make convert` | the main job: the whole macro converting both directions of every carry at tt, printing the transfer and glitch summary |
| `make test` | installs the Python packages, runs the measurement tests, checks the generated vectors, builds and extracts the core, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | the core's GDS with its route and kit-rule checks |
| `make extracted` | Magic's extraction of the core through signoff, with its fingers merged |
| `make linearity-long` | full 1024-code sweeps at tt, seeds 1 and 2, outside CI |
| `make linearity-rc` | one linearity run at tt with wire resistance extracted, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (`doc/crossings.rst`) |

CI (`.ci/run`) installs what it uses and calls `make test`. The run of
2026-12-25 on a clean clone took 35 minutes on 8 cores (205 CPU minutes). The core configuration takes about 4 minutes, and in the
DAC configuration the longest single run is convert at about 8 CPU minutes.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a file: the leaf cells `ladder_core`, `driver`, `gate_load`, `dff`, `opamp`, `bias`, `trim_offset`, `trim_msb`, and the levels `register`, `dac_core`, `divladder` with the estimated wire loads |
| `layout/` | the Magic script of `ladder_core`, the EXTBlock step and the layout picture script |
| `tb/` | the benches of the rows, `sources.sp` with the source impedances, generated code vectors, `crossings.toml`, `long.toml`, `rc.toml`, and `tb/blocks/` with the block benches |
| `tools/` | `dacmeas.py` (DNL, INL, zero scale, trim step, conversion error, carry glitch, settling, phase margin, noise integral), `superpose.py` (the linearity rebuild), `route_budget.py`, `kit_rules.py`, `merge_fingers.py` and `gen_vectors.py` |
| `tests/` | pytest cases of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | `dac.toml` and `core.toml`, the locked limits, and `pending` |
| `doc/` | `design_review.rst`, `failures.rst`, `crossings.rst` and the layout picture |
