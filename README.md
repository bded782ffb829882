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
units. A 6-bit offset trim and a 4-bit MSB weight trim take their steps from
VREF − VCM across unit resistors, so a trim found once at 27 °C holds over
temperature.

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

All figures below come from the schematic (hand-written SPICE with junction
areas and estimated wire loads, no layout yet). The convert to power rows were
measured by `signoff run signoff/dac.toml` on 2026-12-25. The linearity figures
come from one long run, `make linearity-long`, at tt with no mismatch sample.

| row | limit | tt | worst corner | run |
|---|---|---|---|---|
| convert_typical (err_lsb) | ≤ 1 LSB | 0.145 LSB | | signoff run, schematic |
| convert_corners (err_lsb) | ≤ 2 LSB | 0.145 LSB | 0.204 LSB at ff_hot | signoff run, schematic |
| settle (t_ns) | ≤ 80 ns | 54.8 ns | 71.5 ns at ss_hot | signoff run, schematic |
| phase_margin (pm_deg) | ≥ 55° | 61.7° | 57.2° at ff_cold | signoff run, schematic |
| startup (ratio) | 0.95 to 1.05 | 1.000 | 0.999998 at ss_hot | signoff run, schematic |
| noise (vrms_uv) | ≤ 200 µV | 54.2 µV | 62.7 µV at ss_hot | signoff run, schematic |
| power (mw) | ≤ 12 mW | 7.05 mW | (tt only) | signoff run, schematic |
| dnl (dnl_lsb) | ≤ 0.9 LSB | 0.028 LSB | not run | make linearity-long, schematic |
| inl (inl_lsb) | ≤ 2 LSB | 0.076 LSB | not run | make linearity-long, schematic |
| zero_scale (zs_lsb) | ≤ 1 LSB | 0.092 LSB | not run | make linearity-long, schematic |
| offset_trim_step (tos_step_lsb) | ≤ 0.5 LSB | 0.355 LSB | not run | make linearity-long, schematic |
| full_scale (fs_v), project row | 0.994 to 1.004 V | 0.9943 V | not run | make linearity-long, schematic |

The linearity rows are not measured in CI, because one linearity run takes
far longer than its planned minute (see below). The model, the trim procedure
and the drawn core are not built yet. Every such item stands in `signoff/pending`,
which CI prints.

One linearity run at tt with no mismatch sample took 1948 CPU seconds
(34 minutes of wall time, with other runs sharing the machine) in
`signoff sim tb/long.toml linearity --corner tt --samples 0`, the command of
`make linearity-long`, on 2026-12-25. The plan allows 60 s. Most codes of the
warm-started sweep fall back to a cold operating point, and `doc/failures.rst`
lists what was tried.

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
and ngspice with the IHP SG13G2 kit under `PDK_ROOT`. Only the last line of a
`signoff run`, SIGNOFF PASS, is a sign-off. Today the run ends SIGNOFF OPEN,
because the items of `signoff/pending` are still open.

| command | what it does |
|---|---|
| `make convert` | the main job: the whole macro converting 48 codes that cover every carry at tt, printing the transfer summary |
| `make test` | installs the Python packages, runs the measurement tests, checks the generated vectors, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make linearity-long` | one linearity run at tt with the long time-outs of `tb/long.toml` |

CI (`.ci/run`) installs what it uses and calls `make test`. A whole run takes
about 20 minutes on 8 cores.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a file: the leaf cells `ladder_core`, `driver`, `dff`, `opamp`, `bias`, `trim_offset`, `trim_msb`, and the levels `register`, `dac_core`, `divladder` with the estimated wire loads |
| `tb/` | the benches of the locked rows, `sources.sp` with the source impedances, generated code vectors, and `tb/blocks/` with the block benches used while designing |
| `tools/` | `dacmeas.py` (DNL, INL, zero scale, trim step, conversion error, settling, phase margin, noise integral) and `gen_vectors.py` |
| `tests/` | pytest cases of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | `dac.toml`, the locked `dac.limits.toml`, and `pending` |
| `doc/` | `design_review.rst` and `failures.rst` |
