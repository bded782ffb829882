Loop margin of the output amplifier
===================================

The output amplifier closes a transimpedance loop around Rf (one ladder unit)
and Cf, with the ladder, the Rf switch, the bus wiring and the input pair's
gates on IOUT. At code 0 no leg loads IOUT, so the DC feedback factor is 1;
at code 1023 every leg does, and it falls to 0.47. Above a few MHz the
feedback factor is set by capacitance alone, as Cf/(Cf + Cin).

Today the settle row reads 77.4, 71.6, 79.4, 64.6 and 65.2 ns at tt,
ss_cold, ss_hot, ff_cold and ff_hot, and the worst phase margin is 56.9° at
ff_hot, code 0 (the five-corner runs of the kept circuit in
``doc/failures.rst``). The project's own targets are 64 ns and 62° at every corner.
This note works out where the time and the phase go, and what each lever
costs.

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
