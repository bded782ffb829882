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

Every transistor figure below comes from `ladder_core` drawn and extracted
(C-only extraction, fingers merged by `tools/merge_fingers.py`) and every
other block as hand-written SPICE with junction areas and estimated wire
loads. signoff labels such mixed runs "on the schematic". The model rows come
from the real-number model, with parameters from transistor runs at the same
corner and seed. The table comes from the clean-clone `.ci/run` of commit
df815bc on 2026-12-25 (`build/signoff/dac/spec/values.csv` and
`build/signoff/core/spec/values.csv` of that run). The linearity rows have ten
mismatch seeds at each corner.

| row | limit | worst | where | margin | source |
|---|---|---|---|---|---|
| convert_typical | ≤ 1 LSB | 0.347 LSB | tt | 0.653 LSB | transistors |
| convert_corners | ≤ 2 LSB | 0.476 LSB | ff_hot | 1.52 LSB | transistors |
| dnl | ≤ 0.9 LSB | 0.296 LSB | ss_cold, seed 2 | 0.604 LSB | transistors, 50 runs |
| inl | ≤ 2 LSB | 0.390 LSB | ff_hot, seed 5 | 1.61 LSB | transistors, 50 runs |
| zero_scale | ≤ 1 LSB | 0.474 LSB | ss_cold, seed 5 | 0.526 LSB | transistors, 50 runs |
| zero_scale_pretrim (printed) | none | 2.91 LSB | ff_hot, seed 5 | | transistors, 50 runs |
| offset_trim_step | ≤ 0.5 LSB | 0.346 LSB | ss_hot, seed 7 | 0.154 LSB | transistors, 50 runs |
| dnl_stretch | ≤ 0.4 LSB | 0.296 LSB | ss_cold, seed 2 | 0.104 LSB | transistors, 50 runs |
| full_scale (project) | 0.994 to 1.004 V | 0.99680 V | ff_cold, seed 5 | 2.8 mV | transistors, 50 runs |
| superposition (project) | ≤ 0.05 LSB | 0.0037 LSB | ff_hot, seed 7 | 0.046 LSB | transistors, 50 runs |
| settle | ≤ 80 ns | 79.4 ns | ss_hot | 0.6 ns | transistors |
| phase_margin | ≥ 55° | 56.9° | ff_hot | 1.9° | transistors |
| loop_gain_top (project) | ≥ 80 dB | 82.9 dB | ff_hot | 2.9 dB | transistors |
| servo_offset_pm (project) | ≥ 55° | 68.9° | ff_cold | 13.9° | transistors |
| servo_msb_pm (project) | ≥ 55° | 60.8° | ff_cold | 5.8° | transistors |
| startup | 0.95 to 1.05 | 0.999998 | ss_hot | 0.05 | transistors |
| noise | ≤ 200 µV | 63.5 µV | ss_hot | 136 µV | transistors, `.noise` estimate |
| power | ≤ 12 mW | 7.47 mW | tt | 4.53 mW | transistors |
| carry_glitch (project) | ≤ 50 pV·s | 175.3 pV·s | ss_cold | −125 pV·s, unmet | transistors |
| model_agreement | ≤ 0.3 LSB | 0.208 LSB | tt, seed 1 | 0.092 LSB | model against transistors, 3 seeds |
| sfdr (stretch) | ≥ 66 dBc | 61.3 dBc | ss_cold | −4.7 dB, unmet | model |
| trim_procedure | 0 failures | 0 of 42 sets | | | model |
| dnl_core (`signoff/core.toml`) | ≤ 0.9 LSB | 0.058 LSB | ff_cold | 0.842 LSB | transistors, nominal devices |

The carry_glitch row misses its limit after the recorded attempts, and the
sfdr stretch row misses at ss_cold and ss_hot (62.8 dBc) because of the carry
glitch of the slow corners. Both stand in `signoff/pending` with these
figures, and `doc/failures.rst` gives what was tried and what was found.
Settling meets 80 ns at every corner (77.4, 71.6, 79.4, 64.6 and 65.2 ns at
tt, ss_cold, ss_hot, ff_cold and ff_hot) with little margin. At ss_cold the
overshoot of the falling step peaks at the edge of the 0.5 LSB band, so a small
change there can add about 14 ns (`doc/failures.rst`, "Redrawn LSB end").

The redrawn core lists its devices in another order, and the kit draws
mismatch device by device in netlist order, so a seed draws other values than
on the previous core. The worst DNL went from 0.235 to 0.296 LSB with the new
draws. With the new extraction's devices put back in the previous order, tt
seeds 1 and 2 read the previous figures (`doc/failures.rst`).

The noise figure is the small-signal noise of the static circuit at code 512
from `.noise`. ngspice has no periodic noise analysis, so the switching of the
register and drivers is not in it, and the figure is an estimate.

### Linearity bench and its checks

The linearity bench (`tb/linearity.sp`) finds both trims at 27 °C and 3.3 V,
then measures about 67 operating points at the corner and rebuilds every other
code by the ladder equation with the probed switch end of every leg
(`tools/superpose.py`). The 48 carry codes are one DC sweep in rising order,
so each point starts from the last one, and ngspice falls back to a full
operating point only where Newton fails from there. Against one cold operating
point a code this cut a run with the extracted core from about 143 s to 105 s
at tt (seeds 1 and 2, four runs at once), with every figure the same to
0.0000002 LSB. In an earlier clean-clone run of
commit 9cd6bd8 the runs of seed 5 at ss_cold and ff_cold stopped inside one
operating point and passed their 12-minute time-out. The same deck of ss_cold
seed 5, copied from that run, finished in 165 s alone and in about 4 minutes in
each of six copies run at once, and both runs have finished in every run
since, so the cause of that stop is not known. The bench's `minutes` went from
4 to 6.

`make linearity-long` sweeps all 1024 codes at tt for seeds 1 and 2. It was
last run on commit 45cdf51, against the bench on the same core and seeds in
the clean-clone run of the table:

| seed | DNL, full sweep | DNL, bench | INL, full sweep | INL, bench |
|---|---|---|---|---|
| 1 | 0.2436 LSB | 0.2436 LSB | 0.2337 LSB | 0.2332 LSB |
| 2 | 0.2806 LSB | 0.2806 LSB | 0.1924 LSB | 0.1923 LSB |

The two agree within 0.0006 LSB, against 0.05 LSB. On the previous core
(commit f26a573) they agreed within 0.0005 LSB, and the sweeps ran for 469
and 1042 s, against about 33 CPU minutes a seed on the first circuit.

`make linearity-rc` sweeps all 1024 codes at tt with nominal devices twice,
once on Magic's extraction with wire resistance (`tb/rc_long.toml`) and once
on the C-only extraction of the benches. On the redrawn core (layout of commit
8689e0c):

| extraction | DNL | INL | trims | run time |
|---|---|---|---|---|
| with wire resistance | 0.0334 LSB (256) | 0.1395 LSB (171) | 34, 8 | 2088 s |
| C-only | 0.0262 LSB (1) | 0.1307 LSB (171) | 34, 8 | 354 s |

The DNL figures differ by 0.007 LSB, against 0.05 LSB (0.008 LSB on the
previous core, commit f26a573). The rebuild of the
linearity bench does not hold on the netlist with wire resistance. It takes one
IOUT node and one DUMP node, but there the buses are split into many nodes
and every leg sees its own bus voltage. On the previous core the bench read 0.0959 LSB of DNL there,
from 1014 (rebuilt) to 1015 (measured), with 0.122 LSB of superposition error,
so its own check showed the rebuild void.

### Mismatch

Every bench prints `ru_ohm`, a lone unit resistor at the corner. Over the ten
seeds of the linearity runs of the table its spread is 0.078 % to 0.079 % at
every corner, against the 0.069 % expected of a 3 µm × 180 µm rppd unit. So
mismatch reaches the circuit.

## Model and trim procedure

`model/divladder.sv` is a real-number model with the pins of the macro (OUT as
a real). Its settled output is

OUT − VCM = (−S + v_r·k) / (1 + k/A0), with k = 1 + R_u·G(code),

where S is the sum of the code's bit weights (the MSB weight moved by the TMSB
table), v_r the input offset moved by the TOS table and G the conductance from
IOUT into the on legs, solved from the ladder with its switch resistances as
in `tools/superpose.py`. After each clock edge the output moves toward its new
value after a delay with two time constants, under a slew limit, and each
carry adds the glitch impulse measured for its highest bit.

The `model` bench (`tools/model_bench.py`) takes every parameter from
transistor runs at its own corner and seed, writes them to `model_params.txt`
in its run folder, and runs the model in Icarus.

| parameters | transistor run |
|---|---|
| A0, R_u, unit switch resistance | `tb/model_gain.sp`, two operating points of `dac_core` |
| trims found at 27 °C and 3.3 V, transistor INL | `tb/linearity.sp` with its rebuild |
| bit weights, offset, TOS and TMSB tables, carry glitches, step response | `tb/model_steps.sp`, a transient of the macro through its D, TOS and TMSB pins |

The four decks run side by side. The transient runs as two halves, the
second starting from a hold of the state where the first ends
(`tb/vectors_model.sp` and `tb/vectors_model_tail.sp`), and the bench joins
them there and fails if they differ by more than 0.1 LSB.

The weights come through the D pins and the register, so a slip between the
register and the drivers moves the model, and the second entry of the
`bit_lines_swapped` fault fails model_agreement (8.19 to 8.23 LSB over the
three seeds in the fault run of the table). With the linearity bench's trims the model's
INL agrees with the transistor INL within 0.208 LSB over three seeds at tt.
The SFDR of a full-scale tone of 409 cycles in 4096 samples (0.9985 MHz) is
taken over the band up to 5 MHz (`tools/spectrum.py`). It is 72.0 dBc at tt and
61.3 dBc at ss_cold, where the carry glitch is largest. On the previous core
the tt parameter file read 72.4 dBc, and 81.7 dBc with its glitches set to
zero. The full-scale step is as steep
for its size as a quarter-scale step at every corner, so the macro does not
slew, and the model's slew limit is set just above its own fastest rate. A model
run took 436 s on average in the clean-clone run of the table.

`model/trim_procedure.sv` is the production trim. It sets code 0 and searches
TOS for the output nearest VCM, then reads codes 511, 512 and 1023 and
searches TMSB for the midscale carry nearest one endpoint LSB. It sees the
output only through a tester ADC of 10 µV. The `trim` bench
(`tools/trim_bench.py`) runs it on 42 seeded parameter sets of the model, with
offsets and MSB errors across and beyond both trim ranges, and compares each
result with an exhaustive search of all 64 × 16 codes on the same model. Every
set lands on the exhaustive codes, and a reset test in Icarus finds no unknown
output. The planted fault `trim_wrong_way` gives 40 failures of 42 in the
fault run of the table.

`make trim-transistors` runs the same procedure on the macro through
ngspice's d_cosim with Icarus, at the ss process with slow resistors and
capacitors, 27 °C and 3.3 V, for seeds 1 and 2, with the other blocks and the
core as SPICE netlists. The tester ADC there is a successive-approximation loop
in the Verilog (`model/sar_tester_adc.sv`) around a bench DAC and comparator
made of XSPICE bridges. It is a 29.8 µs transient of about 16 CPU minutes a
seed, outside CI. The target then runs the linearity bench at ss_cold with
the same seeds, whose trims are found at the same conditions. Run of
commit 45cdf51 (`build/trim-transistors`), which reads the same codes as the
earlier run on the previous core:

| seed | TOS, procedure on transistors | TOS, linearity bench | TMSB, procedure on transistors | TMSB, linearity bench |
|---|---|---|---|---|
| 1 | 39 | 39 | 6 | 6 |
| 2 | 35 | 35 | 9 | 9 |

A first run gave other codes, because the trim deck used typical resistors
and the register drew its mismatch ahead of the core (`doc/failures.rst`).

## Layout

`layout/ladder_core.tcl` draws the core with the kit's Magic device generators:
34 rppd units in one row in common-centroid order with a dummy at each end,
the switch units in three tiers below, and the IOUT and DUMP buses on Metal2
to Metal5 to one sense point each. `make layout` builds the GDS under
`build/layout/`, checks every route against its budget
(`tools/route_budget.py`) and measures LU.b and the wide-metal spacing rules
on the GDS (`tools/kit_rules.py`). The kit's KLayout DRC is clean and LVS
matches in `signoff run signoff/core.toml` (152 devices, 185 891 µm²).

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
ngspice with the IHP SG13G2 kit under `PDK_ROOT` and d_cosim, Icarus Verilog,
Magic, netgen and KLayout.
Two commands set up a fresh clone, in either order: `make setup` installs
the Python packages of `requirements.txt`, and `make extracted` draws, checks
and extracts the ladder core. Every target that simulates builds the
extracted core and the vectors first where they are missing or older than
their sources, so `make convert` also works straight from a fresh clone.
Only the last line of a `signoff run`, SIGNOFF PASS, is a sign-off. Today the
run of `signoff/dac.toml` ends SIGNOFF OPEN, because the items of
`signoff/pending` are still open.

| command | what it does |
|---|---|
| `make convert` | the main job: the whole macro converting both directions of every carry at tt, printing the transfer and glitch summary |
| `make test` | installs the Python packages, runs the measurement tests, checks the generated vectors, builds and extracts the core, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | the core's GDS with its route and kit-rule checks |
| `make extracted` | Magic's extraction of the core through signoff, with its fingers merged |
| `make model` | the model on one parameter file (`MODEL_PARAMS`, by default the ideal ladder of `tests/cases/`), printing its INL, DNL and SFDR |
| `make trim` | the trim procedure on the model against the exhaustive best, with the reset test |
| `make trim-transistors` | the trim procedure on the macro through d_cosim at ss, 27 °C and 3.3 V, seeds 1 and 2, beside the linearity bench's codes, outside CI |
| `make datasheet` | the datasheet's curves and table from the run folders of the last `make signoff` |
| `make linearity-long` | full 1024-code sweeps at tt, seeds 1 and 2, outside CI |
| `make linearity-rc` | full sweeps at tt on the extractions with and without wire resistance, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (`doc/crossings.rst`) |

CI (`.ci/run`) installs what it uses and calls `make test`. The clean-clone
run of the table took 40.2 minutes on 8 cores (273 CPU minutes), over the
30-minute aim. Its stages:

| stage | wall time |
|---|---|
| unit tests, vectors, layout, extraction and `signoff/core.toml` | about 200 s |
| `signoff/dac.toml` spec | 1791 s |
| `signoff/dac.toml` planted faults | 422 s |

The DAC spec stage keeps all 8 cores busy, so its time follows its CPU time.
The 50 linearity runs of the locked rows take about 117 s each, the five
convert runs about 560 s (581 s the longest single run), the eight model runs
about 436 s and the five settle runs about 270 s, each as measured with 8 runs
at once. We cut it from 2131 s with a warm-started sweep of the carry codes in
the linearity bench, the model bench's decks run side by side with its
transient in two halves, and a 1 ns step ceiling in the convert and model
transients. What remains is set by the rows' corners and seeds, and none of
them is eased.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a file: the leaf cells `ladder_core`, `driver`, `gate_load`, `dff`, `opamp`, `bias`, `trim_offset`, `trim_msb`, and the levels `register`, `dac_core`, `divladder` with the estimated wire loads |
| `layout/` | the Magic script of `ladder_core`, the EXTBlock step and the layout picture script |
| `tb/` | the benches of the rows, `sources.sp` with the source impedances, generated code vectors, `crossings.toml`, `long.toml`, `rc_long.toml`, and `tb/blocks/` with the block benches |
| `model/` | the real-number model `divladder.sv`, the trim procedure `trim_procedure.sv`, the tester ADCs for the model and for d_cosim, and the Icarus testbenches |
| `tools/` | `dacmeas.py` (DNL, INL, zero scale, trim step, conversion error, carry glitch, settling, phase margin, noise integral), `superpose.py` (the linearity rebuild), `model_bench.py` (the model's parameters from the transistors), `run_model.py` and `spectrum.py` (the model in Icarus, FFT and SFDR), `trim_bench.py`, `route_budget.py`, `kit_rules.py`, `merge_fingers.py`, `gen_vectors.py`, and `datasheet_plots.py` and `datasheet_table.py` for `doc/datasheet.md` |
| `tests/` | pytest cases of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | `dac.toml` and `core.toml`, the locked limits, and `pending` |
| `doc/` | `datasheet.md` with its curves in `doc/plots/`, `design_review.rst`, `failures.rst`, `crossings.rst` and the layout picture |
