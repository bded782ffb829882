Loop margin of the output amplifier
===================================

The output amplifier closes a transimpedance loop around Rf (one ladder unit)
and Cf, with the ladder, the Rf switch, the bus wiring and the input pair's
gates on IOUT. At code 0 no leg loads IOUT, so the DC feedback factor is 1;
at code 1023 every leg does, and it falls to 0.47. Above a few MHz the
feedback factor is set by capacitance alone, as Cf/(Cf + Cin).

This note was worked on the amplifier with a 450 µA tail, XRC of 2.2 kΩ and
a 0.9 pF Miller capacitor, and "today" below means that circuit. Its settle
row read 77.4, 71.6, 79.4, 64.6 and 65.2 ns at tt, ss_cold, ss_hot, ff_cold
and ff_hot, and the worst phase margin was 56.9° at ff_hot, code 0 (the
five-corner runs of the kept circuit in ``doc/failures.rst``). The amplifier
has since taken a 550 µA tail, XRC of 1.28 kΩ and 0.85 pF, which damp the
loop at code 1023 (``doc/failures.rst``, "Settling with slow transistors at
3.6 V"). The project's own targets are 64 ns and 62° at every corner. This
note works out where the time and the phase go, and what each lever costs.

Runs
----

Every figure is from the schematic amplifier and bias with the extracted
ladder core (C only), at commit b8f80a9 unless a change is named.

- Bench runs: ``signoff sim signoff/dac.toml BENCH --corner CORNER``, one
  corner each, in ``build/b_loop_base``, ``build/b_loop``, ``build/b_settle``,
  ``build/b_settle_sscold`` and ``build/b_settle_sscold_b``.
- Probe runs: a copy of the ``loop`` deck of ``build/b_loop_base`` with its
  control block replaced by an operating point (device gm, capacitances,
  vds and vdsat) and one AC run with voltage injection, which gives the
  amplifier gain A = v(AO)/(v(IOUT) − v(VCM)) and β = (v(IOUT) − v(VCM))/v(OUT)
  with the whole loop in place. Trial netlists for the phase margin were the
  same copy with the full ``loop`` control block. These decks stay in
  ``build/probe`` and are not part of the project.

Open-loop amplifier
-------------------

===========================  ========  ========  ========
quantity                     tt        ss_hot    ff_hot
===========================  ========  ========  ========
tail current (µA)            469       459       633
gm1, each input device (mS)  1.74      1.50      1.89
gm5 at code 0 (mS)           15.4      13.2      16.7
XM6 current (mA)             1.50      1.48      2.02
gm1/(2π·0.9 pF) (MHz)        307       265       334
gain-bandwidth, probe (MHz)  267       212       319
A0 at code 1023, probe (dB)  85.5      83.1      82.9
===========================  ========  ========  ========

The measured gain-bandwidth is \|A\|·f at 1 to 10 MHz. It puts the effective
Miller capacitance at 1.04 pF at tt and 1.13 pF at ss_hot, against 0.9 pF
drawn. We have not split the difference, and the gate-drain capacitance of
XM5 and the cmim's corner are the likely parts.

Feedback factor
---------------

With Cin the total capacitance on IOUT,
β(s) = β0·(1 + s·Rf·Cf)/(1 + s·Rf·(Cf + Cin)) at code 0, and the same shape
with β0 = 0.47 and a larger Cin at code 1023. We read Cin back from the
measured β above 30 MHz.

==========  ========  ===========  ===========  ===============
corner      Rf (kΩ)   Cin code 0   Cin 1023     β above 30 MHz
==========  ========  ===========  ===========  ===============
tt          15.6      1.00 pF      2.33 pF      0.29 / 0.15
ss_hot      17.3      0.90 pF      2.07 pF      0.32 / 0.17
ff_hot      14.2      1.12 pF      2.49 pF      0.27 / 0.14
==========  ========  ===========  ===========  ===============

At ff_hot, code 0, the zero of β sits at 1/(2π·Rf·Cf) = 27 MHz and its pole
at 7.3 MHz, so β lags by 12.5° at the 86.7 MHz crossover.

Non-dominant poles and phase margin
-----------------------------------

At ff_hot, code 0, with C1 ≈ 0.6 pF on TB (XM5 gate and the drains of XM4C
and XM2) and C2 ≈ 5.4 pF on OUT (the rated load, the two drains and Cf):

=============================  ==========  =============
contribution                   frequency   phase at fc
=============================  ==========  =============
integrator                     319 MHz     −90°
output pole                    276 MHz     −17.4°
Rz pole                        363 MHz     −13.4°
Rz zero                        143 MHz     +31.2°
mirror, TA node                150 MHz     −13.9°
mirror, GM node                460 MHz     −5.3°
feedback factor β                          −12.5°
sum                                        58.7°
Tian's method, ``loop`` bench              56.9°
=============================  ==========  =============

The output pole is gm5·Cc/(C1·C2 + Cc·(C1 + C2)), the Rz pole
(1/Cc + 1/C1 + 1/C2)/Rz and the Rz zero 1/(Cc·(Rz − 1/gm5)) in the left half
plane, with Rz about 1.3 kΩ at ff_hot. The mirror carries half the signal, so
each of its poles comes with a zero at twice its frequency. The TA pole is
XRC plus 1/gm3 against the cascode gates, and the GM pole is gm3 against the
gates of XM3 and XM4.

Note that the mirror costs more phase than the output pole. XRC (about
1.9 kΩ at ff_hot) sits in series with the mirror input, so the 0.47 pF of
cascode gates on TA makes a pole near 150 MHz in the mirror half of the
signal.

Settling
--------

With A = ωu/s the closed loop at code 1023 is a second-order system,

- ωn² = ωu/(Rf·(Cf + Cin))
- ζ·ωn = (ωu·Rf·Cf + 1)/(2·Rf·(Cf + Cin))
- t(0.05 %) = (ln 2000 − ln √(1 − ζ²))/(ζ·ωn)

so the approach rate is close to half the high-frequency loop crossover,
ζ·ωn ≈ ωu·Cf/(2·(Cf + Cin)), and Cf sets the damping.

==========  =====  ========  =============  ============  ==========
corner      ζ      fn        linear model   settle bench  difference
==========  =====  ========  =============  ============  ==========
tt          0.70   31.5 MHz  57.4 ns        77.4 ns       20.0 ns
ss_hot      0.70   28.0 MHz  64.6 ns        79.4 ns       14.8 ns
ff_hot      0.70   35.1 MHz  51.1 ns        65.2 ns       14.1 ns
==========  =====  ========  =============  ============  ==========

Today's Cf of 0.415 pF gives ζ = 0.70 at all three corners, which is why 5 fF less
lets the ss_cold overshoot out of the band. The difference of 14 to 20 ns is
the register and switch delay, slewing and the IOUT bump of the falling step.
To reach 64 ns at ss_hot with this overhead the linear part must fall to
about 49 ns, so ζ·ωn must rise by 1.3 times at the same damping.

The rising step ends at code 0 and the falling step at code 1023, so they
settle through different loops. In the ``settle`` runs the falling step
undershoots by about 39 mV at 40 ns at ss_cold and then creeps back over
the band, while the rising step approaches from one side. An AC probe of the
closed loop at code 1023 and ss_cold, turned into a step response by hand,
overshoots by about 4 % at 35 ns, so most of the falling step's shape is the
small-signal loop at code 1023 (β0 0.47 and the larger Cin). We found nothing
that points at the output stage or its bias, but the step areas of both
directions were not measured here.

Trials
------

Two changes were built in ``spice/opamp.sp`` on top of b8f80a9, neither
committed.

1. A 2 pF cmim (36 µm square) across XRC. The mirror nodes then join above
   about 38 MHz and the mirror pole moves to gm3/(C_TA + C_GM), about 308 MHz,
   which by hand gives back 11.5°. ``loop`` at ff_hot (``build/b_loop``) reads
   63.6° at code 0, 65.9° at 512 and 73.4° at 1023, with 82.90 dB of gain at
   code 1023, against 56.9°, 60.2° and 70.9° before. A probe with 1.4 pF read
   63.1°. ``settle`` at ss_cold (``build/b_settle_sscold_b``) then reads
   87.6 ns against 71.6 ns, because the falling step's late overshoot peaks
   at 0.56 mV at 85 ns, outside the 0.50 mV band (0.49 mV before).
2. The same capacitor with XM5 and XM6 1.5 times wider (600 µm and 525 µm,
   2.3 mA). A probe of the loop at ff_hot read 66.1° at code 0, but the code
   1023 crossover fell from 43.2 to 41.0 MHz, and A0 at code 1023 read
   82.78 dB. ``settle`` read 77.0 ns at ss_hot (``build/b_settle``) and
   91.3 ns at ss_cold (``build/b_settle_sscold``), with the late overshoot at
   0.78 mV. It costs about 2.5 mW at tt.

Neither changes ωu, so by the model above neither can change the linear
settling much, and both tip the ss_cold overshoot, which sits on ζ at code
1023, not on the phase margin at code 0. Both were taken out again. What the
first one costs is listed for the review, because it is the cheapest way to
the 62° row:

==========================  ==========================  ======================
row                         with the 2 pF bypass        distance to its limit
==========================  ==========================  ======================
phase margin, ff_hot        63.6° (bench)               8.6° from 55°, 1.6° over 62°
loop gain, code 1023        82.90 dB, ff_hot (bench)    2.9 dB from 80 dB
settle, ss_cold             87.6 ns (bench)             7.6 ns over 80 ns
power                       unchanged, 7.47 mW          4.5 mW
noise                       not run                     136 µV
servo phase margins         not run                     5.8° (MSB, ff_cold)
linearity                   no DC change                as today
area                        1296 µm² of cmim            0.7 % of the ladder core
==========================  ==========================  ======================

The capacitor leaves every operating point as it was, and it shunts XRC
only above about 38 MHz, well above the noise band (10 kHz to 5 MHz). The
offset servo drives TA and TB, so its phase margin must still be run with
the capacitor in place.

What reaches 64 ns
------------------

The table holds ζ at 0.70 and re-derives Cf for each case, at ss_hot
(ωu = 2π·212 MHz, Rf 17.3 kΩ, Cin 2.07 pF at code 1023).

========================================  ========  ============  ===============
case                                      Cf        linear part   with 15 ns more
========================================  ========  ============  ===============
today                                     0.415 pF  64.6 ns       79.6 ns
ωu × 1.3                                  0.366 pF  55.9 ns       70.9 ns
ωu × 1.7                                  0.320 pF  48.5 ns       63.5 ns
unit of half length, switches as today    0.52 pF   40 to 45 ns   55 to 60 ns
unit of half length, switches doubled     0.60 pF   46 to 50 ns   61 to 65 ns
========================================  ========  ============  ===============

- A faster amplifier alone does not fit the power row. ωu × 1.7 needs about
  2.1 times the tail current, and the output pole, the Rz pole and the
  mirror must follow the crossover at code 0 up, which needs about twice the
  output stage current. That is about 2 mA more, 14 mW in all against 12 mW.
  The 4.5 mW left buys about ωu × 1.3 (a 680 µA tail and the output stage
  1.3 times wider, about 2.2 mW), which leaves about 71 ns at ss_hot.
- The shorter unit halves Rf, and the legs' body capacitance on IOUT halves
  with it. The span of 40 to 50 ns covers a body share of 0.4 to 1.2 pF of
  the 2.07 pF, which we have not separated from the switches and the wiring.
  If the switches double in width to keep their ratio to the unit, they add
  about 0.54 pF on IOUT at code 1023. VREF then draws 128 µA (0.17 mW more),
  σ(R_u) grows to about 0.098 %, and every route budget in ohms halves.
- The two together, a unit of half length with doubled switches and ωu × 1.3
  from the spare power, come to 42 ns linear (Cf 0.53 pF) and about 57 ns in
  all at ss_hot, 11 % inside the 64 ns target.

So the ladder unit must change to reach 64 ns. The amplifier change that
goes with it is more tail and output current at the same ζ, and XRC must come
down with any more tail current (next section). Cf follows from ζ = 0.70 at
ss_cold and must then be read at the five corners, with the ss_cold overshoot
held well inside the band rather than at its edge.

Headroom at code 1023
---------------------

``loop`` now prints vds − vdsat of the two cascodes and the tail at code
1023, where OUT is lowest.

========  ==================  ==================
device    tt (probe)          ff_hot (bench)
========  ==================  ==================
XM3C      0.172 V             −0.014 V
XM4C      0.214 V             0.023 V
XMT       0.517 V             0.670 V
========  ==================  ==================

At ff_hot the drop across XRC (about 0.6 V with the 633 µA tail) leaves XM3C
at the edge of saturation and XM4C with 23 mV. A0 still reads 82.9 dB, but
any more tail current needs a smaller XRC, for example 1.5 kΩ for a 680 µA
tail, after which XM3 and XM4 must be checked at ss_cold.

Where the settling time goes
----------------------------

A copy of the ``settle`` deck of today's circuit (extracted core, ss_hot,
commit 5da8061) was rerun with the clock, the bit-9 register output and gate
lines, IOUT and OUT saved (``build/p2/decomp``). It reads 79.4 ns, as the
bench does. The same bench on the schematic core reads 74.3 ns
(``build/p2/base_sch_sshot``), so the drawn core's wiring adds about 5 ns.

=====================================  ================  ================
quantity, extracted core, ss_hot       falling step      rising step
=====================================  ================  ================
clock to bit-9 register output         0.98 ns           1.04 ns
clock to IOUT N gate (50 %)            2.44 ns           2.96 ns
clock to DUMP N gate (50 %)            3.93 ns           1.63 ns
clock to first 1 mV at OUT             1.45 ns           1.92 ns
10 % to 90 % of the step               7.6 to 23.6 ns    5.1 to 20.4 ns
steepest slope at OUT                  66 V/µs           87 V/µs
IOUT bump                              +48 mV, 10 ns     −67 mV, 3 ns
error below 10 mV from                 60.5 ns           33.1 ns
error below 0.5 mV from                80.0 ns           61.9 ns
=====================================  ================  ================

The falling step ends at code 1023 and the rising step at code 0. Neither
slews: the steepest slope is a sixth to an eighth of what the tail current
can put into Cc. The register and driver take 1.5 to 2 ns before OUT moves, so a shorter
driver delay can buy at most about 2 ns, and it would also shift the
make-before-break overlap that the carry glitch depends on. A slower current
edge lowers the IOUT bump but adds about half its ramp to the delay, because
the response is linear from the first nanosecond. What remains is the loop.

- The falling step undershoots by 39 mV at 40 ns and creeps back with a time
  constant near 8 ns. This is ζ at code 1023, as found in the first phase.
- The rising step approaches from one side with a tail of about 10 ns from
  45 ns on (12 ns at 50 to 65 ns). With an ideal amplifier the output follows
  the ladder current through Rf∥Cf, so its slowest root is near
  Rf·Cf + 1/ωu (7.9 ns at ss_hot). We take the rest to be the ladder's inner
  nodes recovering from the IOUT bump through unit resistors, which was not
  separated here. Reaching 0.05 % takes
  ln 2000 ≈ 7.6 such time constants, about 60 ns, whatever ωu is.

So the settling time scales with Rf·Cf and with R_u itself, which the
amplifier cannot change.

Route (a), amplifier only
-------------------------

By hand, ωu × 1.3 allows Cf 0.366 pF at the same ζ, which brings Rf·Cf to
6.3 ns and the tail above to about 7 ns, so about 53 ns of tail after 15 to
20 ns of approach, about 70 ns at ss_hot. The built case (``build/p2/wa``,
extracted core) is XMT 170 µm (68 fingers, about 680 µA), XRC l = 7.5 µm,
XM5 520 µm, XM6 455 µm and Cf 0.366 pF (15.6 µm square):

- ``settle`` at ss_hot reads 72.1 ns against 79.4 ns. The falling step still
  undershoots by 37.5 mV at 35 ns and the rising step's tail is about 14 ns.
- ``loop`` at ff_hot reads 61.4° at code 0, 64.8° at 512 and 74.4° at 1023,
  82.87 dB at code 1023, and vds − vdsat of 152 mV (XM3C) and 135 mV (XM4C).

Route (a) does not reach 64 ns and it was not taken further.

Route (b), a unit of half the resistance
----------------------------------------

The unit becomes ``rppd w=4.24u l=127u``. With the kit's model
(260 Ω per square, 35 Ω·µm per head) it reads 7793 Ω against 15569 Ω, a ratio
of 0.501, on 538.5 µm² against 540 µm², so σ(R_u) stays near 0.069 % and the
body capacitance of each unit stays. Rf halves with it, and so do the
ladder's own time constants.

- Leg and Rf switches are twice as wide (``ladder_switch`` 0.9 µm and
  0.8 µm per unit), so every switch drop stays at 3.5 mV at tt with 1 µA a
  unit.
- The dummy gates of ``gate_load`` double with them, and the last two
  stages of every driver double, because each gate line then carries twice
  the gate. The edges and the skew were not measured with these copies.
- The MSB trim's reference string takes the new unit, so I_s doubles with
  the leg current and its step in LSB stays. The offset trim keeps its string,
  because its step is I/gm1 times the noise gain and neither depends on R_u.
- The bias keeps its R1, so the constant-gm current and the benches' guard
  on the 3 µm × 180 µm readback stay as they are.

The wider switches add capacitance on IOUT. A lumped fit of the ``loop``
crossovers at ss_hot on the schematic core (``build/p2/base_loop_sshot``,
and the new core with Cf 0.415 pF, both with ωu = 2π·212 MHz) gives Cin
0.55 pF at code 0 and 1.60 pF at code 1023 today, and 0.86 pF and 2.63 pF
with the new core. Rf·(Cf + Cin) at code 1023 therefore falls from 34.9 ns to
26.3 ns only, but Rf·Cf halves for the same Cf and so does every unit time
constant of the ladder. With β0 kept in the damping term of the settling
model, 2ζωn = (1 + ωu·β0·Rf·Cf)/(β0·Rf·(Cf + Cin)), today's circuit sits at
ζ = 0.86 on the schematic core, and the same ζ needs Cf 0.75 pF on the new
one, Rf·Cf 6.5 ns.

All figures below are on the schematic core (``--schematic``), in
``build/p2/wb``, with the driver and ``gate_load`` copies described above.

============================================  =========  =========  ==========
case                                          settle     settle     PM ff_hot,
                                              ss_hot     ss_cold    code 0
============================================  =========  =========  ==========
today, schematic core                         74.3 ns    not run    not run
new core, Cf 0.75 pF, amplifier as today      57.8 ns    55.2 ns    53.4°
new core, Cf 0.75 pF, ``V4`` below            61.2 ns               63.4°
new core, Cf 0.55 pF, ``V12`` below           68.4 ns               63.6°
new core, Cf 0.70 pF, V13 below               58.4 ns    55.5 ns    63.6°
V13 with XRC 2.1 kΩ (V14)                     59.4 ns    56.3 ns    63.5°
V14 with Cf 0.75 pF (V15, proposed)           61.8 ns    58.8 ns    63.6°
============================================  =========  =========  ==========

The shorter unit alone gives the settling, but it costs phase margin at
code 0, because Cf/(Cf + Cin) at code 0 rises from 0.43 to 0.47 and the
crossover at ff_hot moves to 123 MHz, against 87 to 91 MHz on today's
extracted core. The amplifier's spare power then goes into its non-dominant
poles rather than into ωu.

``loop`` at ff_hot on the new core, one change at a time:

=================================================  ==========  ==========
amplifier, all with the new core                   PM code 0   fc code 0
=================================================  ==========  ==========
today's amplifier, Cf 0.75 pF                      53.4°       123 MHz
2 pF cmim across XRC                               58.6°       137 MHz
XRC l = 12 µm (1.6 kΩ)                             54.8°       133 MHz
both                                               58.9°       142 MHz
both, XM5 and XM6 1.5 times wider (``V4``)         63.4°       138 MHz
``V4`` with Cf 0.65 pF                             63.8°       126 MHz
``V4`` with Rz 1.6 kΩ                              61.5°       153 MHz
``V4`` with Rz 1.25 kΩ                             63.3°       129 MHz
XRC 1.6 kΩ, output 1.5 times, no bypass, Cf 0.55   57.4°       110 MHz
the same, Rz 1.1 kΩ                                54.1°       102 MHz
the same, Rz 1.6 kΩ                                58.6°       117 MHz
the same, Rz 1.85 kΩ                               58.1°       129 MHz
the same, Rz 2.2 kΩ                                53.9°       146 MHz
the same, Rz 1.6 kΩ, XRC 1.2 kΩ                    59.5°       121 MHz
``V4`` with Cf 0.55 pF                             62.6°       114 MHz
``V4`` with Cf 0.55 pF and Rz 1.6 kΩ (``V12``)     63.6°       123 MHz
``V4`` with Cf 0.70 pF and a 1.2 pF bypass (V13)   63.6°       128 MHz
V13 with XRC 2.1 kΩ (V14)                          63.5°       123 MHz
V14 with Cf 0.75 pF (V15)                          63.6°       129 MHz
=================================================  ==========  ==========

The output stage buys the most, because at the new crossover the output pole
(gm5 into the 5 pF load) is the nearest. Without the bypass across XRC no
case came above 59.5°. With it, a pole-zero pair near 1/(2π·XRC·C) shows as
a tail of about 1 mV at 40 to 60 ns in the rising step, so ``V4`` settles
3.4 ns slower than the unchanged amplifier. V13, with a 1.2 pF bypass
(28 µm square) and Cf 0.70 pF, is 0.6 ns slower. Cf 0.55 pF (``V12``) lets the falling step ring
(−33 mV at 30 ns, then +1.2 mV at 55 ns), 68.4 ns.

Proposal
--------

We propose route (b) with the amplifier of V15 for review, and commit no
circuit change yet. The unit change cannot go into ``spice/ladder_core.sp``
ahead of the redrawn core, because every bench that uses the extracted core
and the core's LVS would then compare two different cores. It also needs
``gate_load`` and the drivers changed with it.

================================  ==================================  ==================================
block                             today                               proposed (V15)
================================  ==================================  ==================================
ladder unit (34 in the core)      rppd w 3 µm, l 180 µm, 15.6 kΩ      rppd w 4.24 µm, l 127 µm, 7.8 kΩ
leg and Rf switch unit            N 0.45/0.45 µm, P 0.4/0.4 µm        N 0.9/0.45 µm, P 0.8/0.4 µm
``gate_load`` dummies             64 units per gate line              the same, twice as wide
driver, last two stages           as drawn                            twice as wide
MSB trim string (8 units)         rppd w 3 µm, l 180 µm               rppd w 4.24 µm, l 127 µm
offset trim string, bias R1       rppd w 3 µm, l 180 µm               unchanged
bypass across XRC                 none                                cmim 28 µm square, about 1.2 pF
XM5, XM6                          400 µm, 350 µm, 1.5 mA              600 µm, 525 µm, about 2.3 mA
Cf                                cmim 16.6 µm square, 0.415 pF       cmim 22.3 µm square, about 0.75 pF
XRC, Rz, Cc, tail                 2.1 kΩ, 1.4 kΩ, 0.9 pF, 450 µA      unchanged
================================  ==================================  ==================================

The hand calculation behind it:

- Rf halves to 7.8 kΩ at tt (8.65 kΩ at ss_hot). The rising step's tail
  falls from Rf·Cf + 1/ωu = 7.9 ns to 6.5 + 0.75 = 7.2 ns at ss_hot, and
  the ladder's own time constants halve.
- Cf follows from ζ at code 1023. With Cin 2.63 pF, ζ = 0.86 (today's value
  in the same model) needs 0.75 pF. At 0.70 pF (ζ 0.82, V14) the falling
  step's late overshoot reaches 0.43 mV at ss_cold, close to the 0.5 mV
  band, and at 0.75 pF it stays at 0.26 mV. At 0.55 pF (ζ 0.70, V12) it rang
  out of the band.
- The crossover at code 0 rises by about 40 %, so the output pole must rise
  with it. XM5 and XM6 1.5 times wider raise gm5 by about 1.5 against a load
  set by the 5 pF, and the bypass moves the mirror pole from about
  1/(2π·(XRC + 1/gm3)·C_TA) to gm3/(C_TA + C_GM).

Measured on the schematic core, copies in ``build/p2/wb`` on top of
5da8061. Power and linearity were run on V14 and servo and noise on V13.
Cf changes neither the operating point nor the power, and V13 differs from
V15 in XRC and Cf only.

=========================================  ==================  ===================  ===============
row                                        proposed            today                run
=========================================  ==================  ===================  ===============
settle, ss_hot                             61.8 ns (V15)       74.3 ns schematic,   ``settle``
                                                               79.4 ns extracted
settle, ss_cold                            58.8 ns (V15)       71.6 ns extracted    ``settle``
phase margin, ff_hot, codes 0/512/1023     63.6/68.8/75.2°     56.9/60.2/70.9°      ``loop``
                                           (V15)               extracted
loop gain, code 1023, ff_hot               82.87 dB (V15)      82.90 dB             ``loop``
XM3C, XM4C vds − vdsat, ff_hot             −14, 22 mV (V15)    −14, 23 mV           ``loop``
power, tt                                  10.30 mW (V14)      7.47 mW              ``power``
servo phase margins, ff_cold               68.9°, 76.4° (V13)  68.9°, 60.8°         ``servo``
noise, ss_hot                              48.8 µV (V13)       63.5 µV              ``noise``
=========================================  ==================  ===================  ===============

``loop`` of V15 at the other corners (schematic core) reads, at codes 0, 512
and 1023:

=========  ===================  ===========  ====================
corner     phase margin         gain, 1023   XM3C, XM4C headroom
=========  ===================  ===========  ====================
tt         68.2/75.5/82.5°      85.54 dB     172, 213 mV
ss_hot     72.0/79.8/86.6°      83.11 dB     148, 224 mV
ss_cold    67.7/79.4/88.7°      85.72 dB     345, 392 mV
ff_cold    63.7/70.6/77.5°      86.76 dB     190, 199 mV
ff_hot     63.6/68.8/75.2°      82.87 dB     −14, 22 mV
=========  ===================  ===========  ====================

The ``linearity`` run of V14 at tt with nominal devices
(``build/p2/wb/build/lin_tt_v14``) reads DNL 0.038 LSB, INL 0.181 LSB,
zero scale 0.114 LSB (0.726 LSB before trim), an offset trim step of
0.306 LSB, full scale 0.99777 V and superposition 0.0003 LSB, with trim codes
34 and 8, in 112 s of CPU. Today's figures over ten seeds are in the README,
and no seeds were run here.

The settling targets are met on the schematic core with 2.2 ns (ss_hot)
and 5.2 ns (ss_cold) to spare, and the phase margin with 1.6° at ff_hot
and 1.7° at ff_cold. Today's
drawn core adds about 5 ns at ss_hot over its schematic (79.4 against
74.3 ns), which is more than the margin at ss_hot. The new core's wiring sees
half the resistance, so the part of those 5 ns that is IOUT bump recovery
should shrink, but this holds only once the redrawn core is extracted. V14
is 2.4 ns faster, but its late overshoot at ss_cold sits at 0.43 mV of the
0.5 mV band, which is the edge that R4-6 rules out.

What the change costs, row by row:

- Power rises by 2.8 mW to 10.3 mW at tt, 1.7 mW from the specification's
  limit of 12 mW. The second stage takes about 2.5 mW of it and VREF's
  doubled ladder current 0.17 mW.
- Noise at ss_hot falls from 63.5 to 48.8 µV, because the thermal noise of
  Rf and the ladder at OUT falls by √2 and the amplifier's noise gain is a
  ratio of units.
- The loop gain at code 1023 and the servo margins hold. The MSB servo gains
  15.6° at ff_cold, because its string has half the resistance.
- The IOUT, DUMP and VREF route budgets halve in ohms, to 0.5 Ω each, and
  the unscaled wiring in the MSB leg to 2 Ω, because the same ohms carry
  twice the current. The linearity run above still uses today's 1 Ω
  estimates in ``dac_core``.
- The switch tiers hold twice the gate width and every driver drives twice
  the gate, so the carry glitch must be measured again with the changed
  ``gate_load`` and drivers. The linearity bench's switch readback
  (``rs_ohm``, 7.1 kΩ) still drives 0.5 µA into one unit, half of what a
  unit now carries.
- Cmim area grows by about 1000 µm² (the bypass and the larger Cf).
- XM3C keeps its −14 mV at ff_hot. XRC 1.6 kΩ (V13) gives it 110 mV, but
  then the operating point at ss_cold fails (next section).

XRC at ss_cold
--------------

V13 moved XRC to 1.6 kΩ for the cascodes at ff_hot. At ss_cold every
operating point of V13 then failed gmin and source stepping. ``settle``
did not finish in signoff's 10 minutes and ``loop`` not in 5 minutes, and
``linearity`` at tt did not finish in 6 minutes. Rerun without a limit from
the decks signoff wrote (``build/p2/sscold_v13``, ``build/p2/lin_v13``), the
settle run read 55.5 ns in 634 s of CPU and the linearity run took 447 s,
with the rppd model warning 1485 times of a head voltage above its vmax on
the way. An operating-point probe of the ``loop`` deck at ss_cold, code 1023
(``build/p2/probe``), took 111 s and landed in a state with no current in
the mirror and in XM5. The same probe with XRC 2.1 kΩ converged in 3 s with
XM3 229 mV and XM3C 345 mV above vdsat. V14's ``settle`` at ss_cold needed
no stepping fallback, and its ``linearity`` at tt took 112 s of CPU. So the headroom of XM3C at
ff_hot is still open, and a value of XRC between 1.6 and 2.1 kΩ must be
checked at ss_cold for a second operating point before it is taken.

Redraw of the core
------------------

``layout/ladder_core.tcl`` places ``rppd w 3 l 180`` at a pitch of 10 µm with
the head metal at 90.095 µm from the row's centre line. The new unit fits
the pitch, but the drawing must change as follows.

- A 4.24 µm body leaves 5.76 µm between bodies, against 7 µm. The risers
  in the gaps are drawn 5 µm wide, which would leave 0.38 µm to either body,
  and R4-8 already asks for no metal over any body. They must narrow to
  about 3 µm or the pitch grow to 11 µm.
- Head tabs, straps and stubs are drawn ±1.5 µm about each unit's centre and
  must widen to ±2.12 µm.
- The heads move to 63.6 µm, so the row is 53 µm shorter and the array about
  18 000 µm² smaller, which helps the core area row (R4-14, R4-20). The
  switch tiers grow with the doubled switches by an amount we did not
  estimate.

Attempts that failed
--------------------

- Route (a), the amplifier alone with the spare power (XMT 680 µA, XRC
  1.05 kΩ, XM5 and XM6 1.3 times, Cf 0.366 pF): settle 72.1 ns at ss_hot
  on the extracted core, against 79.4 ns. Phase margin 61.4° at ff_hot.
- The new core with today's amplifier and Cf 0.75 pF: 57.8 ns at ss_hot and
  55.2 ns at ss_cold, but 53.4° at ff_hot, below the specification's 55°.
- V4 (bypass 2 pF, XRC 1.6 kΩ, output stage 1.5 times, Cf 0.75 pF): 63.4°
  but 61.2 ns at ss_hot, the bypass's pole-zero pair adding a 1 mV tail.
- V12 (V4 with Cf 0.55 pF and Rz 1.6 kΩ): 63.6° but 68.4 ns at ss_hot, the
  falling step ringing out of the band at 55 ns.
- V13 (V4 with a 1.2 pF bypass and Cf 0.70 pF): 58.4 and 55.5 ns and 63.6°,
  but XRC 1.6 kΩ breaks the operating point at ss_cold.
- V14 (V13 with XRC 2.1 kΩ): 59.4 and 56.3 ns and 63.5°, but the late
  overshoot at ss_cold sits at 0.43 mV of the 0.5 mV band.
- Every case without the bypass stayed at or below 59.5° at ff_hot, with Rz
  from 1.1 to 2.2 kΩ and XRC down to 1.2 kΩ.
