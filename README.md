# divladder

divladder is a 10-bit, 10 MS/s current-mode R-2R DAC hard macro on IHP SG13G2
for the transmit baseband of a narrowband IoT radio. It is built from sg13_hv
MOS devices, rppd resistors and cmim capacitors only, runs from 3.0 V to 3.6 V
and from -40 °C to 85 °C, and drives the radio's reconstruction filter (5 pF in
parallel with 10 kΩ, returned to the VCM source ahead of its 1 kΩ, never to the
VCM pin). Code 0 gives VCM and code 1023 gives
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
0fda34d on 2026-12-26 (`build/signoff/dac/spec/values.csv` and
`build/signoff/core/spec/values.csv` of that run). The linearity rows have ten
mismatch seeds at each corner.

| row | limit | worst | where | margin | source |
|---|---|---|---|---|---|
| convert_typical | ≤ 1 LSB | 0.271 LSB | tt | 0.729 LSB | transistors |
| convert_corners | ≤ 2 LSB | 0.377 LSB | ff_hot | 1.62 LSB | transistors |
| dnl | ≤ 0.9 LSB | 0.264 LSB | ff_hot, seed 5 | 0.636 LSB | transistors, 50 runs |
| inl | ≤ 2 LSB | 0.559 LSB | ff_hot, seed 5 | 1.44 LSB | transistors, 50 runs |
| zero_scale | ≤ 1 LSB | 0.623 LSB | ff_hot, seed 5 | 0.377 LSB | transistors, 50 runs |
| zero_scale_pretrim (printed) | none | 5.59 LSB | ff_hot, seed 5 | | transistors, 50 runs |
| offset_trim_step | ≤ 0.5 LSB | 0.307 LSB | ss_hot, seed 4 | 0.193 LSB | transistors, 50 runs |
| dnl_stretch | ≤ 0.4 LSB | 0.264 LSB | ff_hot, seed 5 | 0.136 LSB | transistors, 50 runs |
| full_scale (project) | 0.994 to 1.004 V | 0.99661 V | ss_cold, seed 2 | 2.6 mV | transistors, 50 runs |
| superposition (project) | ≤ 0.05 LSB | 0.0041 LSB | ss_hot, seed 7 | 0.046 LSB | transistors, 50 runs |
| settle | ≤ 80 ns | 77.2 ns | ss_hot | 2.8 ns | transistors |
| settle_slow_high_supply (project) | ≤ 80 ns | 71.0 ns | ss, 3.6 V, 85 °C | 9.0 ns | transistors |
| phase_margin | ≥ 55° | 57.9° | ff_hot | 2.9° | transistors |
| loop_gain_top (project) | ≥ 80 dB | 82.1 dB | ss_hot | 2.1 dB | transistors |
| servo_offset_pm (project) | ≥ 55° | 68.9° | ff_cold | 13.9° | transistors |
| servo_msb_pm (project) | ≥ 55° | 60.8° | ff_cold | 5.8° | transistors |
| startup | 0.95 to 1.05 | 0.999998 | ss_hot | 0.05 | transistors |
| noise | ≤ 200 µV | 62.8 µV | ss_hot | 137 µV | transistors, `.noise` estimate |
| power | ≤ 12 mW | 7.78 mW | tt | 4.22 mW | transistors |
| carry_glitch (project) | ≤ 50 pV·s | 30.8 pV·s | ff_cold | 19.2 pV·s | transistors |
| model_agreement | ≤ 0.3 LSB | 0.047 LSB | tt, seed 2 | 0.253 LSB | model against transistors, 3 seeds |
| model_agreement_measured (project) | ≤ 0.3 LSB | 0.032 LSB | tt, seed 1 | 0.268 LSB | the same, at the 48 measured codes |
| model_agreement_nominal (project) | ≤ 0.3 LSB | 0.039 LSB | tt | 0.261 LSB | the same, nominal devices |
| sfdr (stretch) | ≥ 66 dBc | 62.7 dBc | ss_cold | −3.3 dB, unmet | model |
| trim_procedure | 0 failures | 0 of 42 sets | | | model |
| dnl_core (`signoff/core.toml`) | ≤ 0.9 LSB | 0.043 LSB | ff_hot | 0.857 LSB | transistors, nominal devices |

Every row of the specification is met except the sfdr stretch row, which
reads 62.7 to 65.7 dBc over the five corners against 66 dBc. It stands in
`signoff/pending`. The carry glitch reads 30.8 pV·s at worst with a driver
that swaps the P devices of both switches of a leg first and the N devices
after a slow stage, so that the IOUT shares of the arriving and the leaving
legs add up to one at every instant (`doc/failures.rst`, "Carry glitch from
the order of the gate edges").

Settling is timed from the clock edge until both full-scale steps stay within
0.05 % of full scale, into the rated load, with trims at their middle codes
and every input through the bench sources of `tb/sources.sp`. It meets 80 ns
at the five corners (57.5, 69.1, 77.2, 56.4 and 47.0 ns at tt, ss_cold,
ss_hot, ff_cold and ff_hot) and, in the row settle_slow_high_supply, with
slow transistors and wcs passives at 3.6 V (65.1 ns at −40 °C and 71.0 ns at
85 °C). Before the amplifier took a 550 µA tail, XRC of 1.28 kΩ and a
0.85 pF Miller capacitor, the falling step at ss and 3.6 V rang out of the
band and read 86.1 ns (`doc/failures.rst`, "Settling with slow transistors
at 3.6 V"). Outside CI, the settle deck at every crossing of 3.0 and 3.6 V
with −40 and 85 °C for tt, ss and ff transistors read 77.2 ns at worst, at
ss_hot, with the bench's supply source and with a stiff one (runs of commit
0c7409d, extracted core).

The project also aims for settling within 64 ns and a phase margin of at least
62° at every corner, so that the drawn amplifier's wiring can be absorbed.
Neither is met. The amplifier alone within the power row reaches 72.1 ns at
ss_hot, and a ladder unit of half the resistance at the same area reads
61.8 ns and 63.6° on the schematic core. That change waits for the redrawn
core, with the conditions of its review (`doc/loop_margin.rst`,
`doc/design_review.rst` R4-6). Both targets stand in `signoff/pending`.

The driver went from 28 to 24 devices, and the kit draws mismatch device by
device in netlist order, so the seeds now draw other values for every device
after the drivers (the core, the amplifier and the trims). In the run of
commit 420dfd6 this moved the worst DNL from 0.296 LSB (ss_cold, seed 2) to
0.259 LSB (ff_hot, seed 5) and the worst zero scale from 0.474 to 0.592 LSB.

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
4 to 6. Of the 49 cold operating points of a run at tt, 30 are carry codes
where Newton fails from the previous code. The deck cuts off a failing step
of the dynamic gmin stepping after 15 iterations (`itl2`), which takes about
a third off a cold operating point with the same figures to 0.000001 LSB
(`doc/failures.rst`, "CI over its CPU budget").

`make linearity-long` sweeps all 1024 codes at tt for seeds 1 and 2. It was
last run on commit 90f3678, after the driver change, which moved every
mismatch draw after the drivers (`build/linlong2`):

| seed | DNL, full sweep | DNL, bench | INL, full sweep | INL, bench | model's INL against the full sweep |
|---|---|---|---|---|---|
| 1 | 0.1352 LSB (896) | 0.1352 LSB | 0.1571 LSB (629) | 0.1576 LSB | 0.036 LSB (954) |
| 2 | 0.0774 LSB (896) | 0.0774 LSB | 0.1641 LSB (406) | 0.1637 LSB | 0.048 LSB (219) |

The bench agrees with the full sweep within 0.0005 LSB, against 0.05 LSB. The
model of the same seed and trims (`model_static.txt` of the `model` bench of
the table) agrees with the full sweep's INL within 0.036 and 0.048 LSB over
all 1024 codes, the same figures that the bench prints against the rebuilt
transfer, so the rebuild hides nothing from model_agreement at these seeds.
The sweeps ran for 623 and 526 s. On commit 9f05ea5, with the previous
driver, seeds 1 and 2 read 0.2436 and 0.2806 LSB of DNL and 0.2337 and
0.1924 LSB of INL, as on commit 45cdf51.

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
seeds of the linearity runs of the table its spread is 0.050 % at every
corner, against the 0.069 % expected of a 3 µm × 180 µm rppd unit (0.078 %
with the draws before the driver change). Ten draws put the spread of a
0.069 % unit between 0.038 % and 0.100 % nineteen times in twenty, so
mismatch reaches the circuit.

## Model and trim procedure

`model/divladder.sv` is a real-number model with the pins of the macro (OUT as
a real). Its settled output is

OUT − VCM = (−S + v_r·k) / (1 + k/A0), with k = 1 + R_u·G(code),

where S is the sum of the code's bit weights (the MSB weight moved by the TMSB
table), v_r the input offset moved by the TOS table and G the conductance from
IOUT into the on legs, solved from the ladder with its switch resistances as
in `tools/superpose.py`. After each clock edge the output moves toward its new
value with two time constants, and every bit that switches adds a make or a
break impulse of its own. Each code step also leaves an area of
−(lag + growth·|dv|)·dv about its final value, with one lag and one growth for
rising and one for falling codes, because the transistors do not settle alike
both ways.

The `model` bench (`tools/model_bench.py`) takes every parameter from
transistor runs at its own corner and seed, writes them to `model_params.txt`
in its run folder, and runs the model in Icarus.

| parameters | transistor run |
|---|---|
| A0, R_u, unit switch resistance | `tb/model_gain.sp`, two operating points of `dac_core` |
| trims found at 27 °C and 3.3 V, transistor INL | `tb/linearity.sp` with its rebuild |
| bit weights, offset, TOS and TMSB tables, make and break impulses, step areas, time constants | `tb/model_steps.sp`, a transient of 56 periods through the macro's D, TOS and TMSB pins |

The decks run side by side, and the transient as two halves, the second
starting from a hold of the state where the first ends
(`tb/vectors_model.sp` and `tb/vectors_model_tail.sp`). The bench joins them
there and fails if they differ by more than 0.1 LSB. The weights and the input
error are fitted over every held code. The bench fails when one of its own
checks (the weights read two ways, the middle codes of both trim tables)
exceeds 0.05 LSB.

The weights come through the D pins and the register, so a slip between the
register and the drivers moves the model, and the second entry of the
`bit_lines_swapped` fault fails the model's agreement with the transistors
(8.08 LSB on the nominal run at tt in the fault run of the table).
The agreement is printed over every code (`inl_diff_lsb`, the
specification's model_agreement row) and at the 48 codes that the linearity
bench simulates alone (`inl_diff_measured_lsb`), because the other codes are
rebuilt by the same ladder equation on both sides.

The SFDR of a full-scale tone of 409 cycles in 4096 samples (0.9985 MHz) is
taken over the band up to 5 MHz (`tools/spectrum.py`) from the mean of the
output over every clock period, which is what the reconstruction filter sees.
In the clean-clone run of the table the SFDR reads 63.6 dBc at tt and 62.7 to
65.7 dBc over the five corners, with the largest spur at the second harmonic
at every corner. The step areas of rising and falling codes grow differently
with the step size (at tt the lag grows by 0.23 ns/V for rising codes and
falls by 0.05 ns/V for falling ones), which is an even-order error. With the
point samples and the one-carry glitch of the earlier model the parameter file
of tt read 72.0 dBc, so most of the old figure was the way it was read.
A planted glitch area on bits 9, 8 and 6 gives its spur within 0.5 dB of the
closed form (`tests/test_model.py`). The model's INL agrees with the
transistor INL within 0.048 LSB over three seeds at tt, and within 0.032 LSB at
the measured codes alone. A model run takes about 480 CPU s at tt, of which
the transient's two halves take about 390 s.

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

### Transistor tone

`make tone-transistors` runs a coherent full-scale tone of 51 cycles in 512
samples (0.996 MHz) through the whole macro (`tb/tone_transistors.sp`, trims at
their middle codes, extracted core) at tt and ss_cold, outside CI, and takes its
spectrum from the mean of every clock period with the code of the model. It
runs the model on the same codes with the parameters of the same corner, from
the `model` bench with nominal devices. Run of commit 90f3678, with the new
driver, in about 70 CPU minutes a corner:

| corner | SFDR, transistors | SFDR, model | largest spur, transistors | the same spur, model |
|---|---|---|---|---|
| tt | 59.3 dBc | 64.1 dBc | second harmonic, −59.3 dBc | −64.1 dBc |
| ss_cold | 58.4 dBc | 62.9 dBc | second harmonic, −58.4 dBc | −62.9 dBc |

Both put the largest spur at the second harmonic, but the model reads it 4.8
and 4.5 dB low, against the 2 dB they should agree within. This is a miss,
listed in `signoff/pending`. The model's step area follows the size and the
direction of the step but not the output level it starts from, which is the
likely part left out, and it has not been checked. With the previous driver
(commit b8f80a9 circuit, the model of commit 4d6a82d) the transistors read
53.1 and 52.8 dBc, with the third harmonic largest at tt (−53.1 dBc) where the
model read −72.4 dBc. Both spectra are plotted in the datasheet.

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
| VCM | input | non-inverting input of the amplifier, must carry no DC current |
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
| `make tone-transistors` | a coherent full-scale tone through the macro at tt and ss_cold beside the model's spectrum of the same codes, and the datasheet's spectrum plot, outside CI (about 70 CPU minutes a corner) |

CI (`.ci/run`) installs what it uses and calls `make test`. The clean-clone
run of the table, with an empty HOME, took 43.7 minutes on 8 cores and
252.2 CPU minutes, the user and system time of `.ci/run` and every process it
started (`/usr/bin/time -v`). That is over the 180 CPU minutes that let one
run finish on a 2-core machine within CI's 120 minutes: on 2 cores it would
need about 126 minutes. The clean-clone runs of this record:

| commit | result | CPU minutes | wall time on 8 cores |
|---|---|---|---|
| df815bc | SIGNOFF OPEN (carry_glitch) | 273 | 40.2 min |
| 34807bb | SIGNOFF FAIL (settle at ss_cold, 0.5 ns step ceiling) | 223.6 | 41.9 min |
| 420dfd6 | SIGNOFF PASS on both configurations | 246.8 | 41.5 min |
| 229d358 | SIGNOFF FAIL (faults, the nulling_resistor_open patch did not apply) | 201.9 | 35.6 min |
| 0fda34d | SIGNOFF PASS on both configurations | 252.2 | 43.7 min |
| 32444b2 | SIGNOFF PASS on both configurations, the same figures | 225.5 | 38.2 min |

The runs of 34807bb and 420dfd6 shared the machine with other simulations for
part of their time (the transistor tone in the first, the full linearity
sweeps in the second), which adds to their CPU time by an amount we did not
measure. The runs of 229d358, 0fda34d and 32444b2 had the machine to
themselves but for a few seconds of plotting. Their DAC spec stages did the
same work, with the same figures, in 1443, 1769 and 1591 s, so the machine's
own speed moves the CPU time by up to a fifth. The stages of the run of
0fda34d:

| stage | wall time |
|---|---|
| unit tests, vectors, layout, extraction and `signoff/core.toml` | about 270 s |
| `signoff/dac.toml` spec | 1769 s |
| `signoff/dac.toml` planted faults | 586 s |

The DAC spec stage keeps all 8 cores busy, so its time follows its CPU time.
Measured one run at a time while the circuit was built, a linearity run takes
70 to 110 s, a model run about 480 s (the transient's two halves about 390 s
of it), a convert run about 560 s, a settle run about 200 s and the power run
171 s, and loop, servo, startup and noise 10 to 30 s each. The linearity deck
also runs inside every model bench. Against the previous record (273 CPU
minutes) the linearity deck's gmin stepping and the model bench's shorter
transient took time off, and the model's planted fault is now judged on its
nominal run at tt alone. A settle deck with a 0.5 ns step ceiling would have
saved about 10 CPU minutes, but it moved the ss_cold overshoot across its band
(`doc/failures.rst`, "CI over its CPU budget"). The next cut is the model
bench's transient, which simulates every carry through the pins as the
convert bench does. None of the rows' corners, seeds or faults is dropped and
no limit is eased.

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
