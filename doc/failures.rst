Design failures
===============

Each entry is a failure met while building the design, with its cause and
the fix. Figures are from the schematic unless an entry says that they come
from the extracted core. Bench figures come from ``signoff sim`` runs of the
named bench at the named corner with no mismatch sample, and the solver
figures from test copies of the linearity deck run by ngspice directly, as
each entry says.

Operating point at codes 256, 512 and 768
-----------------------------------------

With the default Sparse 1.3 solver the operating point of ``dac_core`` failed
at codes 256, 512 and 768 and fell back to the transient start, which with the
2 ms fallback ran for minutes per analysis. Codes 0, 511 and 1023 converged.
KLU converged at every code tried. We set ``klu`` in ``[spice]``. ngspice runs
``.noise`` with Sparse 1.3 only, so the noise bench finds its operating point
with KLU and then switches to Sparse, which starts from that solution.

Singular matrix in the linearity bench
--------------------------------------

With KLU the first operating point of the linearity bench reported a singular
matrix at internal nodes of the rppd and PSP models and fell back to the
transient start, while the loop bench with the same circuit converged. The
difference was the trim codes decoded by behavioural sources. A 1 TΩ shunt on
every node (``rshunt=1e12``) removed it. At 1.65 V it draws 1.65 pA, which is
0.00003 LSB of IOUT current.

Linearity sweep far over its CPU budget
---------------------------------------

The warm-started sweep over all 1024 codes fell back to a cold operating point
with gmin stepping at most codes, because Newton's method does not converge
from the previous code once a driver flips. One run took 1948 CPU s at tt.
Smaller code steps, Gray order, a larger iteration limit, looser tolerances,
gshunt and a transient staircase did not help. The linearity bench now
measures about 67 operating points (trim search, code 0, the offset trim's
one-bit codes and both sides of every carry) and rebuilds every other code
from the ladder equation (``tools/superpose.py``). One run takes about 110 CPU s
at tt on the schematic. The full sweep stays as ``make linearity-long``.

- The first fast deck still swept all 64 offset trim codes at the corner and
  passed its time-out there. The 64 levels are now rebuilt from code 0 and the
  six one-bit trim codes.
- A slope vector taken from an earlier operating point's plot was not
  available later, so the MSB trim search walked the wrong way for 8 points.
  The slope is now kept in a control variable.
- With one replica switch resistance for every leg the rebuild was off by
  0.042 to 0.047 LSB at tt, because each leg's IOUT and DUMP switches differ by
  mismatch. The bench now probes the switch end of every leg, and the rebuild
  solves the ladder with those voltages (0.002 LSB).
- The Rf switch drop bends with current, which left 0.016 LSB at ss_hot. The
  bench probes RFS, and a lone unit gives Rf against its voltage.
- The old full-sweep deck never restored the corner temperature after the
  trim search. It now does.

Amplifier bias disturbed by the output swing
--------------------------------------------

The first opamp took PB from the 10 µA IB diode. The output swing coupled into
PB through the output PMOS, and the diode took about 40 ns to pull it back,
which left a 2 mV tail in the full-scale step. PB now comes from its own 50 µA
diode. The simple degenerated NMOS mirror did not reach 80 dB at the hot
corners, so the mirror is now a self-biased cascode.

Switch capacitance on IOUT
--------------------------

The first ladder switches (1.6 µm NMOS and 0.4 µm PMOS per unit) put 0.85 pF
on IOUT at tt. The unit switch shrank to 0.45 µm and 0.3 µm, with the drain
on the bus side, which brings the switches to 0.27 pF at code 1023. The leg
drops still match within 0.5 µV at every corner.

IOUT capacitance of the ladder itself
-------------------------------------

The total capacitance on IOUT at code 1023 is about 1.5 pF at 10 MHz, of which
about 1.3 pF is the substrate capacitance of the rppd units that the on legs
connect to IOUT. The budget of 0.5 pF did not count it. With a 250 µA input
pair the full-scale step overshot by about 8 % and settled in 75.5 ns at tt
and in 85.6 ns and 86.0 ns at ss_cold and ss_hot, against 80 ns. The waveform
showed a slow tail after the overshoot, which we take to be the distributed RC
of the ladder recharging after the IOUT excursion.

- Cf of 0.25, 0.45 and 0.6 pF in place of 0.35 pF gave 85.2, 84.9 and
  99.8 ns at ss_hot, so Cf is not the cure.
- A 450 µA tail gave 71.4 ns at ss_hot but only 53° of phase margin at
  ff_hot.
- A 350 µA tail gave 54.8 ns at tt, 64.8 ns at ss_cold and 71.5 ns at ss_hot,
  with at least 57° of margin at every corner. We kept it and retuned the
  offset trim (nmaster 47 to 31) to bring its step back from 0.23 to 0.35 LSB.

Start-up never exercised by the supply ramps
--------------------------------------------

In ngspice the bias core starts by itself on every ramp and dip, even with its
start-up branch removed, so those cases could not fail. The start-up bench now
also holds the core off (NG pulled to VSS through 1 kΩ at full supply) and
lets go. With the start-up branch disabled this case gives a ratio below 1e-6.

Register operating point at ss_cold
-----------------------------------

At ss_cold the operating point of the register failed and fell back to the
transient start until every latch had a starting state from ``.nodeset``. The
register bench in ``tb/blocks`` sets them.

Gate-level replicas swamped by coupling
---------------------------------------

The first driver bench measured make-before-break on 1 mV replica switches,
and the gate coupling currents swamped them. Each gate pair now drives one
replica at +1 mV and one at −1 mV, and the difference cancels the coupling.

Loop gain at code 1023 at the fast, hot, low-supply crossing
-------------------------------------------------------------

At code 1023 OUT sits 1 V below VCM, 0.5 V above VSS at 3.0 V, and the
output transistor XM5 sinks its 1.5 mA plus the load and ladder current there.
With XM5 at 200 µm the amplifier gain at 10 Hz read 80.7 dB at ss_hot and
79.5 dB at ff with 85 °C and 3.0 V (``loop`` bench, schematic, ``make
crossings``), against 80 dB. XM5 went to 400 µm, which lowers its saturation
voltage. The same runs then read 83.3 dB and 82.4 dB. The phase margin fell by
about 1° and settling at ss_hot stayed at 69.3 ns.

Carry glitch at midscale
------------------------

The convert waveform at tt showed 664 pV·s at 511 → 512 and 627 pV·s at
512 → 511 (``convert`` bench, schematic). The like edges of all ten bits
crossed half supply within 0.1 ns, and the glitch kept its sign in both
directions, so skew was not the cause. The charge of the make edges drained to
DUMP while both switches of a leg overlapped, and the charge of the break edges
stayed on IOUT. What was tried, each on the schematic with ``convert`` at the
five corners:

- Dummy gates (``gate_load``) load every gate line to the MSB's 64 units. The
  edge skew fell from 0.12 to 0.17 ns to below 7.2 ps at every corner
  (``driver_dev``), but the glitch stayed above 200 pV·s.
- The IOUT NMOS gate now comes from the middle of the delay chain, so the
  arriving and leaving bits' NMOS gates move at the same time. The worst glitch
  fell to 235 to 267 pV·s.
- The overlap was doubled to 0.8 ns at tt. Midscale fell to 146 pV·s at tt and
  the worst corner to 240 pV·s (ss_cold, 511 → 512), while the small carries
  rose from about 130 to 165 pV·s.
- A weaker IOUT NMOS gate stage gave 102 pV·s at tt, but the legs nearly opened
  during the edge (``leg_on_min`` near 0 at tt), so it was not kept.

The rest comes from the leg switches themselves. We split each carry glitch
into the part that changes sign with the direction of the carry and the part
that does not (``convert`` at the five corners, schematic, run
``build/glitch/convert_base_sch``, worst 168, 238, 222, 183 and 201 pV·s at
tt, ss_cold, ss_hot, ff_cold and ff_hot):

- The odd part was 120 to 180 pV·s at the carries into bits 3 to 5 and about
  35 pV·s at midscale. Bits 0 to 2 switch 8, 4 and 2 units in series, so
  every carry from bit 3 up moves 13 more units off IOUT than onto it. At a
  break the NMOS of a unit turns off halfway through the overlap while its
  PMOS is still on, and its channel charge leaves the chain. The PMOS turns
  off later, with the NMOS already off, and the charge of the inner units
  stays on the floating chain nodes until the next make. Only the NMOS charge
  of the extra units reaches IOUT.
- The even part grows with the number of units that switch, from about
  −20 pV·s at 7 → 8 to between 35 pV·s (ff_hot) and 200 pV·s (ss_cold) at
  midscale. It is the make and break charge of the parallel units that does not
  cancel on IOUT, and it falls as the PMOS unit widens.

The attempts below are on the schematic. Figures at single corners come from a
copy of the ``convert`` deck that keeps six of its carries (7 ↔ 8, 3 ↔ 4,
127 ↔ 128, 511 ↔ 512, 767 ↔ 768 and 1015 ↔ 1016), run by ngspice directly in
``build/glitch/short``. It reads the same figures as the full deck at tt.

1. PMOS unit at 0.40, 0.48 and 0.56 µm in place of 0.3 µm, every series unit
   switching, tt. The midscale carry went from +145 and +70 pV·s (up and down)
   to +15 and −68, −93 and −180, and −200 and −292 pV·s. The 7 → 8 carry
   stayed between +124 and +126 pV·s and 8 → 7 between −172 and −182 pV·s,
   so the PMOS width does not reach the odd part.
2. One chain of held units shared by both sides of each of bits 0 to 2, with
   one switching unit from its end to IOUT and one to DUMP. The chain drop is
   unchanged. The odd part fell to 10 to 20 pV·s. With the PMOS unit at 0.30,
   0.40, 0.44 and 0.48 µm the midscale carry read +116 and +139, −13 and +10,
   −66 and −43, and −118 and −97 pV·s at tt, and at 0.48 µm +26 and +26 at
   ss_cold against −231 and −198 at ff_hot. The even part moves by about
   250 pV·s from ss_cold to ff_hot at every width, so no width holds all five
   corners within 50 pV·s.
3. Each side keeps its own chain, as drawn, but only the unit at the bus end
   switches and the others are held on, with the PMOS unit at 0.40 µm, where
   the midscale carry sits about equally far from zero at ss_cold and ff_hot.
   This needs no change to the floorplan of the switch tiers. The dummies of
   ``gate_load`` follow the new unit and the one switching unit of bits 0 to
   2. Full ``convert``, schematic (``build/glitch/convert_held40_sch``): 62.5,
   116.0, 105.1, 91.1 and 104.6 pV·s at tt, ss_cold, ss_hot, ff_cold and
   ff_hot, with the odd part at 30 pV·s or less. With the extracted core
   (``build/glitch/convert_held40``): 96.0, 170.2, 133.6, 85.1 and 63.3 pV·s,
   against 167.8, 211.9, 208.5, 164.2 and 174.1 pV·s with the previous
   circuit (``build/glitch/convert_base_a`` and ``convert_base_b``). The
   extracted core moves the even part up by about 50 pV·s at every corner.

The third circuit is kept. It halves the glitch on the schematic and cuts the
worst extracted figure by a fifth, but the ``carry_glitch`` row stays missed.
What is left is the even part. A wider PMOS shifts it at every corner but
widens its spread over the corners, so the unit's sizing cannot bring it
within the limit. It most likely comes from the order of the gate edges (the
IOUT PMOS makes early and breaks late, the NMOS moves halfway through the
overlap), which the driver sets. With the extracted core it is about
50 pV·s higher, so a PMOS unit near 0.46 µm would balance ss_cold against
ff_hot there, at about 100 pV·s by the slopes above. That width has not been
run.

The other rows with the extracted core and the third circuit, each against
the same bench on the previous circuit where one was run:

- ``signoff run signoff/core.toml`` passes (DRC, LVS, dnl_core 0.058 LSB at
  ff_cold).
- ``linearity`` with ten seeds at tt and ss_hot
  (``build/glitch/linearity_held40``): DNL at most 0.223 LSB (ss_hot, seed
  9), INL 0.369 LSB, zero scale 0.347 LSB, offset trim step 0.346 LSB, full
  scale 0.99706 to 1.00010 V and superposition 0.0042 LSB. At ss_hot and
  seed 10, where the DNL was 0.374 LSB before
  (``build/glitch/linearity_base``), it is now 0.133 LSB, with the MSB trim
  at code 6 instead of 11. The kit scales the PMOS mismatch with the device
  area, so that seed now draws other switch errors, and this is not a margin
  to count on. At ff_cold, where the full scale was lowest
  (0.99640 V at seed 1 in the last CI run), ten seeds read 0.99687 to
  0.99905 V, DNL at most 0.224 LSB and zero scale at most 0.455 LSB
  (``build/glitch/linearity_held40_ffcold``).
- ``loop``: phase margin 66.9°, 72.0° and 62.8° at ff_cold, tt and ff_hot
  against 67.0°, 72.1° and 62.9° before (``build/glitch/loop_held40`` and
  ``loop_base``, ff_hot in ``loop_held40_ffhot`` and ``loop_base_ffhot``).
  The gain at code 1023 is unchanged.
- ``convert``: the largest conversion error is 0.521 LSB (ss_hot) against
  0.557 LSB before.
- ``settle`` at ss_hot: the error after the falling step is smaller after
  the change than before at every instant from 84 to 99 ns, but both circuits
  leave the band again on the hump described under "Settling with the drawn
  core" (116.0 ns after, 115.8 ns before, read again from the waveforms of
  ``build/glitch/settle_held40`` and ``build/glitch/settle_base``).

Carry glitch from the order of the gate edges
---------------------------------------------

With the held switch units above, ``convert`` on the extracted core still read
175.3 pV·s at ss_cold (commit b8f80a9, ``build/c_convert_base_sscold``, 9.4 CPU
minutes). We took the glitch apart on copies of the ``convert`` deck with six
carries (7 ↔ 8, 3 ↔ 4, 127 ↔ 128, 511 ↔ 512, 767 ↔ 768 and 1015 ↔ 1016), the
extracted core and the schematic of every other cell, run by ngspice directly
in ``build/c_glitch``. They read 99.1, 175.2 and 65.8 pV·s at tt, ss_cold and
ff_hot, the bench's own figures at ss_cold and ff_hot. The even part at
midscale was 63.5, 167.3 and −6.1 pV·s.

Three effects add up in the even part:

- The IOUT shares of the arriving and the leaving legs did not add up to one
  during the overlap. The IOUT P device made early and broke late, its N
  device moved halfway, and both DUMP devices made early and broke late, so
  the arriving legs reached IOUT later than the leaving legs left it.
- Every gate edge kicks IOUT by 15 to 30 mV. While a leg overlaps, IOUT sees
  DUMP through two switches in series, and part of the charge of a kick that
  lands inside the overlap drains to DUMP and never comes back through Rf.
  This part grows with the switch conductance, so it is largest at ff.
- The convert bench holds both trims at their middle codes, and IOUT sat
  0.72 mV below DUMP at tt. Moving VCMF by −0.72 and +0.72 mV took the
  midscale even part from 63.5 to 100.6 and 26.8 pV·s, about 51 pV·s per mV
  through the overlapping legs.

A pair model holds two MSB-size legs with one driver each on one IOUT node, an
ideal 265 MHz amplifier with Rf and Cf, and the schematic switches. It runs in
seconds and read 53, 147 and −34 pV·s for the midscale even part at tt,
ss_cold and ff_hot, against 63.5, 167.3 and −6.1 pV·s on the short deck. The
attempts, with the driver as the only change:

1. The DUMP half built as a copy of the IOUT half, driven from the inverted D.
   The shares then add up to one, but the kicks no longer meet: the short deck
   read 263.9 pV·s at tt with −247 pV·s of even part at midscale.
2. The slow inverters of the old driver at 0.45, 0.7, 1, 2 and 3 µm (pair
   model): 338, 137, 97, 53 and −18 pV·s at tt, 324, 180, 141, 147 and
   103 pV·s at ss_cold, 369, 108, 54, −34 and −131 pV·s at ff_hot. A shorter
   overlap narrows the spread over the corners but leaves a large offset.
3. The DUMP N gate from the middle copy (pair model): −488 to −704 pV·s. Both
   IOUT gates from the middle copy with the DUMP side from the NAND: 428 to
   540 pV·s.
4. The P devices of both switches of a leg swap together, then the N devices
   after a slow stage, each pair from complementary inputs one stage after D.
   Every gate edge of an arriving bit then meets the opposite edge of a leaving
   bit, and the IOUT shares add up to one at every instant. With the slow stage
   at 2 µm the short deck read 43.0, 61.3 and 88.1 pV·s at ss_cold, tt and
   ff_hot. At 0.7 µm it read 23.4 pV·s at ss_cold and at ff_hot, and
   ``convert`` at ss_cold read 26.96 pV·s (commit 76b8962). ``driver_dev`` at
   tt then read leg_on_min −0.03, against 0.78 with the old driver. Both N
   devices are off for a moment at the N swap, and so are both P devices at
   the P swap.
5. On top of 4, the final stages turn a switch on faster than off (N gates
   1 µm pull-down and 8 µm pull-up, P gates 3 µm pull-down and 2 µm pull-up),
   so both devices of a pair conduct at their crossing. leg_on_min read
   0.005, 0.315 and 0.526 at ss_cold, tt and ff_hot (0.797 at ss_cold with the
   old driver), and the pair model −2.6 to 27.5 pV·s over the five corners.
   ``convert`` read 29.8, 32.1, 38.8 and 43.6 pV·s at ss_cold, tt, ff_hot and
   ss_hot, but 73.3 pV·s at ff_cold (511 → 512, commit 2adc982). The N or the P
   stages alone moved the pair model to 70 to 197 pV·s and −76 to −190 pV·s,
   and stronger stages (0.6/10 µm and 4/1.5 µm) read leg_on_min 0.572 at
   ss_cold but 62 to 281 pV·s in the pair model.
6. Milder stages, 1.5 µm pull-down and 6.5 µm pull-up on the N gates and
   2.25/2.75 µm on the P gates. The pair model reads −1.2 to −12.4 pV·s over
   the five corners and 16 to 24 mV of leg node swing, against 33 mV with the
   old driver. leg_on_min reads −0.045, 0.016 and 0.062 at ss_cold, tt and
   ff_hot, so the replicas see the leg nearly open at the N swap, while the
   pair model shows the smallest leg swing of every circuit tried.

The sixth circuit is kept. The leg switches, the gate loads and the register
are unchanged, so the DNL and the drawn core are not affected.

``convert`` with the extracted core, worst carry glitch, before (commit
b8f80a9) and after (commit 3ba25a2):

=======  ==============  =============  =====================
corner   before (pV·s)   after (pV·s)   worst carry after
=======  ==============  =============  =====================
ss_cold  175.3           26.0           32 → 31
tt       99.1 (short)    27.2           64 → 63
ss_hot   not run         37.0           128 → 127
ff_cold  not run         25.3           512 → 511
ff_hot   65.8            29.6           64 → 63
=======  ==============  =============  =====================

The tt figure before is from the short deck.

What is left is mostly the odd part, where the arriving and the leaving bits
do not move at exactly the same instant (14 to 31 pV·s at the six carries of
the short deck at ff_hot with the fifth circuit).

The offset between IOUT and DUMP still reaches the glitch. With the fifth
circuit and VCMF 1 mV lower at tt the midscale even part read 40.7 pV·s
against 13.1 pV·s, about 28 pV·s per mV against 51 with the old driver, so a
mismatch sample with a few mV of untrimmed offset can take midscale past the
limit. The other rows were run with the fifth circuit (commit 2adc982):
``settle`` 74.3, 68.7 and 75.7 ns at tt, ss_cold and ss_hot (77.4, 71.6 and
79.4 ns before), ``power`` 7.44 mW at tt, and the ``model`` bench at ss_cold
74.8 dBc of SFDR with nominal devices and 74.9 to 78.3 dBc over three samples
(61.3 dBc before), with inl_diff at most 0.101 LSB there. ``convert`` at
ss_cold took 419 CPU s against 564 s before, and 392 s with the sixth.

Rising and falling steps
~~~~~~~~~~~~~~~~~~~~~~~~

Rising and falling steps of the same size settled differently, and the cause is
the same switching, not the amplifier:

- With code 333 held, current steps of +22.3 and −22.3 µA into IOUT (a 348 mV
  step at OUT) gave areas of 7.93 to 7.96 ns times the step in both
  directions (short deck at tt, ``build/c_glitch/inj333_tt``). The output
  stage, the bias and the ladder's own RC add at most 9 pV·s of asymmetry.
- Pairs of 348 mV code steps at tt (0 ↔ 357, 666 ↔ 1023, 333 ↔ 690,
  155 ↔ 512, 511 ↔ 868, 100 ↔ 457) left residuals between −64 and +453 pV·s
  about −10.7 ns times the step, set by which bits switch and which way. Code
  666 reached from 0 read 11.46 ns times the step, and from 1023 10.01 ns.
- The IOUT bump has the same area both ways (212 and −215 pV·s at 333 ↔ 690).

With the fifth circuit the same 19 steps at tt (``build/c_glitch/steps2_d_tt``)
fit 8.28 ns times the step, and the residual fell from 250 to 85 pV·s rms
(495 to 224 pV·s at most). The area now depends on the final code alone.
Code 666 reads 8.47 ns from below and 8.50 ns from above, and the time
constants of the final codes run from 7.64 ns at code 0 to 8.61 ns at 868,
the loop's own dependence on the noise gain. A faster loop, or a model with
a time constant for each code, is what remains for the SFDR.

Extracted core seven times slower to simulate
---------------------------------------------

Magic writes every finger of a switch as a device of its own, 852 devices
against the 118 of the schematic. One linearity run on the extracted core did
not finish in 4 minutes at tt, and one settle run took 5.7 CPU minutes against
about 2. ``tools/merge_fingers.py`` merges parallel fingers with the same
gate, bulk, width and length into one device with ``m`` and writes the netlist
that ``signoff`` simulates. The linearity run on the merged netlist takes 125 s.

Settling with the drawn core
----------------------------

With the extracted core every settle run slowed. The falling full-scale step
(code 0 to 1023) steps 64 µA into IOUT before the amplifier moves, IOUT rises
by about 60 mV, the ladder nodes follow by up to 46 mV, and OUT overshoots by
6 to 9 % before it recovers over about 10 ns (``settle`` bench waveforms,
probes added to a copy of the deck at tt). The drawn core adds 265 fF of
wiring on IOUT on top of the 0.27 pF of the Rf switch. First figures, extracted
core with the final drivers and the 350 µA amplifier: 82.4 ns at tt, 94.7 ns at
ss_cold and 81.0 ns at ss_hot. What was tried, each with ``settle`` on the
extracted core:

1. Cf of 0.30 and 0.40 pF in place of 0.35 pF: 88.1 and 98.8 ns at ss_hot
   against 79.3 ns.
2. Miller capacitor 0.8 pF in place of 1.0 pF: 122.9 ns at ss_hot, and 53° of
   phase margin at ff_hot.
3. Tail current 450 µA: 92.6 ns at ss_hot. The larger tail device couples more
   of the output swing into PB. With a 2 pF capacitor from PB to VDD added, the
   figures became 75.4, 71.9, 91.3, 64.5 and 80.2 ns at tt, ss_cold, ss_hot,
   ff_cold and ff_hot. This is the circuit kept.
4. On top of 3, Cf of 0.45 and 0.50 pF: 107.9 and 109.5 ns at ss_hot. A tail of
   550 µA: 118.0 ns at ss_hot. A 1 pF PB capacitor: 76.5 ns at ss_hot, but
   the other corners were not better.

The waveforms at ss_hot also show a slow hump of about 0.5 mV between 80 and
130 ns after the falling step, which none of the changes removed. Its cause is
not found.

Every figure above was read with a window that ended 1 ns before the next clock
edge, and ``settle_time`` then took the band crossing from the last two
samples even where OUT was still outside the band at the end of the window.
At ss_hot the falling step is still 0.55 mV out at 99 ns, so 91.3 ns was a
crossing extrapolated back along the hump, not a settling time. The bench now
reads each step over its whole hold, up to 5 ns before the next code change,
and a waveform still outside the band at the end of its window is an error.
The waveform of the kept circuit at ss_hot (``build/glitch/settle_base``, a run
of the same circuit) then reads 115.8 ns.

Cause of the slow hump
~~~~~~~~~~~~~~~~~~~~~~

We probed every inner node of the ladder, the amplifier, the bias and both trim
servos in a copy of the ``settle`` deck at ss_hot with the extracted core. The
hump is not in the amplifier. During it the amplifier input is settled to about
10 µV, PB is back within 0.07 mV by 70 ns, and VDD, VCM, VCMF, VREF, the bias
nodes and the servo nodes all move by 30 µV or less. It is an extra current of
about 34 nA from the legs into IOUT, which Rf turns into 0.6 mV at OUT.

- The bump of about 51 mV on IOUT at the falling step charges the inner nodes
  of the ladder. Once every leg is on IOUT they discharge through the legs
  into IOUT.
- Every inner node decays with one time constant of about 23 ns, and the
  excursion falls off from the LSB end (n1/n0 0.73, n2 0.48, n3 0.28, n4
  0.16). An eigenmode calculation of the extracted ladder gives 0.70, 0.47,
  0.28 and 0.16 for its slowest mode, which sits at n0, L0, LT, s0 and st and is
  about three times slower than the next one.
- The LSB end carries the most wiring capacitance (n0 169 fF, LT 120 fF, L0
  113 fF, against 49 fF at L9), and bits 0 to 2 and the termination reach the
  buses through chains of 8, 4 and 2 switch units.
- The schematic core settles in 67.6 ns with no hump. The schematic core with
  the drawn wiring capacitance added on the 29 inner ladder nodes reads
  106.9 ns with the hump back, so the wiring capacitance alone causes it.
- The rising step settles in about 62 ns, because at code 0 every leg is on
  DUMP, which VCMF holds stiff.
- At tt the hump is smaller and earlier (75.1 ns). At ss_hot the unit
  resistance rises from 15.6 to 17.3 kΩ, which lengthens the mode.

A trial that removed 80 % of the wiring capacitance to VSS at 14 nodes of the
LSB end (by negative capacitors in a copy of the deck, so not a drawable
layout) took the tail from 0.60 to 0.10 mV, but read 94.9 ns. Without the
tail, the amplifier's own overshoot of +1.6 mV at 80 ns shows. The Cf and Miller
values of the attempts above were chosen against the tail, which hid part of
that overshoot.

So the cure is in two steps: draw the LSB end of ``ladder_core`` with much
less wiring capacitance, then retune Cf and the Miller capacitor against the
amplifier's own overshoot. The probe decks and their runs were kept outside
the project.

Redrawn LSB end
~~~~~~~~~~~~~~~

Every figure below is from the extracted core. The Cf and Miller trials ran
from a copy of the project in which only ``XCF`` and ``XCC`` of
``spice/opamp.sp`` were changed, each in the named folder under ``build``.

5. The routes of bits 0 to 3 and of the termination are now single metal5
   lines (1.2 µm, 1.6 µm for bit 2 and 2.0 µm for bit 3) with a via stack at
   each head. They were metal2 and metal3 tracks with 7 µm stubs of metal1 to
   metal3, and N0 and N2 came down on 16 µm risers of metal3 to metal5. The
   switch chains of bits 0 to 2 and of the termination moved from the ends of
   the tiers to the end under their second leg units, so S0 to S3 and ST drop
   straight down on metal5 with no distribution track. The resistor array,
   its order and its dummies are unchanged, as are bits 3 to 9 in the tiers.
   The table gives the wiring capacitance of each node, summed over every
   capacitor of ``build/layout/ladder_core.merged.spice`` that touches it,
   before and after.

   ======  ===========  ==========
   node    before (fF)  after (fF)
   ======  ===========  ==========
   n0      169.3        43.2
   n1      79.1         24.3
   n2      130.8        35.7
   n3      64.3         24.2
   L0      112.8        28.4
   L1      105.6        26.7
   L2      98.3         26.0
   L3      91.0         27.5
   LT      119.6        31.3
   s0      68.3         23.8
   s1      67.5         24.5
   s2      93.2         24.0
   s3      60.8         21.2
   st      104.2        23.9
   total   1364.8       384.5
   ======  ===========  ==========

   Of the totals, 890.7 and 267.2 fF are to VSS. IOUT reads 262.8 fF against
   267.4 fF and L9 is unchanged. The route gate passes (leg 3 at 54.0 Ω
   against 256 Ω, the DNL sum at 0.0426 LSB and every route at once at
   0.0326 LSB against 0.05 LSB), and ``signoff run signoff/core.toml`` passes
   with dnl_core at 0.0577 LSB as before. The core grew from 185 891 to
   188 501 µm². With Cf and the Miller capacitor as they were, ``settle``
   at ss_hot reads 95.7 ns (``build/settle/redraw_ss_hot``). The hump is
   gone, with at most 0.08 mV of error from 110 ns on, and what is left is
   the amplifier's own overshoot of +1.3 mV at 81 ns after a −64 mV
   undershoot at 37 ns. ``loop`` reads at least 62.8° of phase margin
   (ff_hot) and 82.9 dB of gain at code 1023 (``build/loop/redraw``).
6. Cf alone at ss_hot, Miller capacitor 1.0 pF: 0.30 pF gave 92.3 ns with
   +2.4 mV at 70 ns (``build/settle/cf030``), and 0.40 pF gave 93.3 ns with
   a slower approach and +0.5 mV at 90 ns (``build/settle/cf040``).
7. Miller capacitor 1.2 pF with Cf 0.35 pF: 105.0 ns at ss_hot
   (``build/settle/cc120``).
8. Miller capacitor 0.9 pF with Cf 0.35, 0.40 and 0.45 pF: 87.6, 78.3 and
   86.7 ns at ss_hot (``build/settle/cf035_cc090``, ``cf040_cc090`` and
   ``cf045_cc090``). With 0.40 pF the falling step reaches the band from
   below with +0.2 mV of overshoot. ``loop`` with 0.40 and 0.9 pF
   (``build/loop/cf040_cc090``) reads 68.5°, 72.2°, 72.3°, 63.4° and 60.3° of
   phase margin at tt, ss_cold, ss_hot, ff_cold and ff_hot, all at code 0,
   and 85.5, 85.7, 83.1, 86.8 and 82.9 dB of gain at code 1023.
9. Miller capacitor 0.85 and 0.8 pF with Cf 0.40 pF: 78.3 and 78.4 ns at
   ss_hot (``build/settle/cf040_cc085`` and ``cf040_cc080``). Below 0.9 pF
   the approach is no faster, so the margin is not worth spending.
10. With the Miller capacitor at 0.9 pF and Cf at 0.40 pF, ``settle`` at the
    five corners (``build/settle/final``) read 79.1, 89.0, 78.3, 65.3 and
    66.5 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot. At tt and ss_cold the
    falling step reaches the band sooner than at ss_hot but overshoots it, by
    +0.9 mV at 70 ns (tt) and +0.6 mV at 80 ns (ss_cold).
11. Cf 0.42 pF with the Miller capacitor at 0.9 pF: 73.7 ns at ss_cold
    (``build/settle/cf042_cc090_sscold``) with +0.41 mV of overshoot at
    90 ns, and 78.7, 81.7, 66.0 and 66.7 ns at tt, ss_hot, ff_cold and ff_hot
    (``build/settle/cf042_cc090``). ``loop`` (``build/loop/cf042_cc090``)
    reads 68.4°, 71.5°, 72.3°, 63.5° and 60.7° of phase margin, all at code
    0, and 85.5, 85.7, 83.1, 86.8 and 82.9 dB of gain at code 1023.

12. Cf 0.41 pF with the Miller capacitor at 0.9 pF: 79.1, 87.3, 80.0, 65.7
    and 66.7 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot
    (``build/settle/cf041_cc090``). The overshoot at ss_cold leaves the band
    again, as with 0.40 pF.
13. The nulling resistor Rz at 2.4 and 1.4 kΩ in place of 1.8 kΩ, Cf 0.42 pF:
    80.6, 76.0 and 83.9 ns, and 77.2, 72.3 and 80.3 ns at tt, ss_cold and
    ss_hot. A lower Rz moves the zero up and the approach at ss_hot speeds
    up. ``loop`` with 1.4 kΩ reads 57.1° of phase margin at ff_hot.
14. Rz at 1.2 and 1.0 kΩ, Cf 0.42 pF: 79.7 and 79.1 ns at ss_hot, but 54.6°
    and 51.9° of phase margin at ff_hot, so both fail the phase_margin row.
15. Rz at 1.4 kΩ with Cf 0.41 pF: 78.6 ns at ss_hot, but 85.8 ns at ss_cold,
    where the overshoot leaves the band again.
16. Rz at 1.4 kΩ with Cf 0.415 pF (16.6 µm square): 77.4, 71.6, 79.4, 64.6
    and 65.2 ns at tt, ss_cold, ss_hot, ff_cold and ff_hot, and 65.3°, 70.6°,
    68.9°, 60.6° and 56.9° of phase margin, with 82.9 dB or more of gain at
    code 1023.

The runs of 13 to 16 are from copies of the project with the redrawn core,
each differing from it only in ``XRZ`` and ``XCF``, in folders of their own
outside the project.

We kept the Miller capacitor at 0.9 pF, Rz at 1.4 kΩ and Cf at 0.415 pF:

=======  ============  ===========
corner   before (ns)   after (ns)
=======  ============  ===========
tt       75.1          77.4
ss_cold  82.7          71.6
ss_hot   116.0         79.4
ff_cold  64.9          64.6
ff_hot   80.3          65.2
=======  ============  ===========

The row is met at every corner, but with little margin. At ss_hot it is
0.6 ns. At ss_cold the overshoot of the falling step peaks at 0.488 mV, at
the edge of the 0.5 LSB band, and 0.41 pF of Cf already lets it out, so a
small change in the amplifier or the core can add about 14 ns there. Cf
trades the approach of the falling step at ss_hot against that overshoot,
and a lower Rz trades it against phase margin at ff_hot. The rising step
settles in 45 to 62 ns.

``linearity`` at tt with seeds 1 and 2 (``build/linearity/final``, Cf 0.40 pF,
which does not bear on the operating points) read 0.244 and 0.281 LSB of
DNL, against 0.072 and 0.109 LSB on the previous core, and 0.0009 LSB of
superposition. The kit draws mismatch
device by device in netlist order, and Magic writes the devices of the
redrawn core in another order, so the same seed draws other values. With the
devices of the new extraction put back in the previous order
(``build/linearity/reordered``) the run reads 0.0716 and 0.1087 LSB of DNL,
0.135 and 0.147 LSB of INL and at most 0.00097 LSB of superposition, the
previous figures. dnl_core without mismatch is 0.0577 LSB on both cores.

Linearity rebuild on the netlist with wire resistance
------------------------------------------------------

``make linearity-rc`` first ran the linearity bench on Magic's extraction with
wire resistance and read 0.0959 LSB of DNL at tt, against 0.0262 LSB on the
C-only extraction. The route model of ``tools/route_budget.py`` gave no such
difference. The bench's own superposition check read 0.122 LSB there, and the
worst step ran from a rebuilt code (1014) to a measured one (1015).

The rebuild takes one IOUT node and one DUMP node for the whole ladder. In the
resistive netlist the buses are split into many nodes, every leg sees its own
bus voltage, and the probed bus voltage is that of the sense point only, so the
rebuilt codes are off while the measured ones are right. The target now sweeps
all 1024 codes instead, on both extractions. The sweeps read 0.0345 LSB and
0.0262 LSB of DNL (commit f26a573), 0.008 LSB apart.

Drawing the ladder core
-----------------------

Each item was met in ``make layout`` or in ``signoff run signoff/core.toml``
with its DRC and LVS checks.

- LVS found no rppd units. EXTBlock covered only the heads, so each unit read
  back as two shorted head resistors. EXTBlock now covers head and body
  (``layout/add_extblock.py``).
- The dummies reached VSS only through the substrate, which LVS takes as open.
  They are joined to the VSS rail by metal.
- The first draw failed the route gate: 5.3 Ω in the MSB leg against 4 Ω,
  12.2 Ω in the bit-8 leg against 8 Ω, and a DNL sum of 0.0496 LSB. Wider
  Metal1 to Metal3 stubs with vias over their whole area, Metal2 and Metal3
  tracks in parallel, 16 µm risers and wider Metal4 and Metal5 drops brought
  every route within its budget (MSB leg 2.69 Ω, sum 0.040 LSB).
- DRC found M1.d at every PMOS contact (485), M2.b and V2.b where stubs of one
  net met on a track (48 each), M2.b and M2.e beside the unit heads (32 each),
  and V1 and M2.c1 where stub vias overlapped the head vias. Metal1 was grown
  at each PMOS contact, tracks are at least 2 µm wide with N and P stubs landing
  apart, and stubs start at the head with their vias 0.6 µm beyond it.
- The first clean extraction put 372 fF of wiring on IOUT. Narrower IOUT tracks
  and shorter tracks in the Rf switch tier brought it to 265 fF.

Trim codes on transistors differed from the linearity bench
-----------------------------------------------------------

The first ``make trim-transistors`` run gave TOS 28 and TMSB 8 for seed 1 and
35 and 7 for seed 2, where the linearity bench at ss_cold gave 39 and 6, and 35
and 9. Two things differed between the runs:

- The trim deck ran with typical resistors and capacitors, while the ss corners
  of ``signoff/dac.toml`` take the slow ones.
- The kit draws mismatch device by device as ngspice expands the netlist.
  ``divladder`` placed the register ahead of ``dac_core``, so the same seed gave
  the core other draws than in the linearity bench, which holds ``dac_core``
  alone.

``divladder`` now places ``dac_core`` first, and the ``ss_trim`` corner of
``tb/trim.toml`` takes the slow resistors and capacitors. A transient of the
macro at code 0 with both trims at their middle codes then read −2.2426 and
−0.8376 LSB at tt for seeds 1 and 2, against −2.2427 and −0.8373 LSB at code 0
before trim in the linearity bench. The second run of ``make trim-transistors``
gave exactly the linearity bench's codes for both seeds.

Model slewed where the transistors do not
-----------------------------------------

The first model bench took the largest slope of the falling full-scale step
(85 V/µs at tt) as the slew rate. The model's two-time-constant response
starts at its steepest, so it slewed on every large step of the tone, and the
model read 53.3 dBc of SFDR at tt, against 81.7 dBc with the slew limit and the
glitches taken out (``model`` bench at tt, before the leg switch change). On
the transistors the slope of a step over its size was 0.085 to 0.090 per ns for
falling steps of 62 mV, 125 mV, 250 mV and 1 V, so the macro does not slew in
its range. The bench now compares the full-scale step with a quarter-scale
step, and where both are equally steep for their size within 10 % it puts the
slew limit just above the fastest rate of the fitted response
(``tools/model_bench.py``, ``settling``). The same run then read 63.9 dBc,
set by the carry glitches.

CI over its CPU budget
----------------------

One clean-clone CI run of commit df815bc took about 273 CPU minutes, over the
180-minute budget that lets it finish on a 2-core machine. About half of it
went to the linearity deck, which also runs inside every model bench. Of the
49 cold operating points of a linearity run at tt, 19 are the trim search and
30 are carry codes where Newton's method fails from the previous code, and
each costs about 850 iterations of gmin stepping. We tried again, on test
copies of the deck at tt (commit b8f80a9):

- Every group of operating points as one sweep through an index source:
  the trim-code changes fail from the previous point like the carry codes,
  so 7 of 8 corner points still went cold. Paths of one bit a step between
  the codes fell back at about a quarter of 350 points, 103 cold points in
  all. Both ran longer than the deck they replaced.
- No first direct iteration (``optran 0 1 1``), a device gmin of 1e-10,
  ``pivtol`` 1e-25, more or fewer gmin steps, a larger gmin factor, source
  stepping, and the transient operating point: none cut the cold points or
  their cost by more than a few per cent, and the transient operating point
  over 2 µs settled on a wrong state (OUT at 22 mV).
- ``itl2`` at 200 and 1000: Newton still failed at the same carry codes.
- ``itl2`` at 15: the dynamic gmin stepping cuts off a failing step after 15
  iterations instead of 50 and retries with a smaller one. A cold operating
  point then takes about 500 iterations instead of 850, and a carry sweep
  17 035 instead of 24 956. At 10 it took more (28 682) and at 6 the stepping
  stalled. The figures of ss_cold seeds 1 and 2 and of ff_hot are the same to
  0.000001 LSB. Note that ``reset`` restores the default, so the deck sets it
  again after each reset. The linearity deck keeps it.

The settle deck runs with a 0.1 ns step ceiling. At ss_hot a 0.5 ns ceiling
read 79.34 ns against 79.44 ns in 41 % of the CPU time (84.6 s against
208 s), and it was taken. The next clean-clone run failed the settle row at
ss_cold with 81.6 ns, because the late overshoot of the falling step there
peaks at 0.506 mV against a band of 0.499 mV, and the coarser steps moved it
across. The same deck with 0.1 ns read 68.6 ns, so the ceiling went back to
0.1 ns. A 2 ns ceiling in the convert deck saved only 8 % and moved its
glitch by 0.6 %, because its steps are set by the edges, so it keeps 1 ns.

With these cuts, a model transient of 56 periods instead of 77 and the model's
planted fault judged on one run, the clean-clone run of commit 420dfd6 took
246.8 CPU minutes, still over the budget (README, "Running it").

Loop margin beyond the specification
------------------------------------

The project aims for settling within 64 ns and a phase margin of at least 62°
at every corner, against the specification's 80 ns and 55°, so that the
drawn amplifier's wiring can be absorbed. The circuit of commit b8f80a9
reads 79.4 ns at ss_hot and 56.9° at ff_hot. ``doc/loop_margin.rst`` holds
the hand calculation and every run. The attempts, each from single bench
runs at one corner:

- A 2 pF cmim across XRC raised the phase margin at ff_hot to 63.6°, but the
  falling step's late overshoot at ss_cold left the band and settling went
  from 71.6 to 87.6 ns there, over the specification's limit.
- The same with XM5 and XM6 1.5 times wider (2.5 mW more) read 77.0 ns at
  ss_hot and 91.3 ns at ss_cold.
- The spare power in the amplifier alone (680 µA tail, XRC 1.05 kΩ, output
  stage 1.3 times, Cf 0.366 pF) read 72.1 ns at ss_hot and 61.4° at ff_hot.
  Of the 79.4 ns, about 10 ns is the rising step's tail of Rf·Cf + 1/ωu and
  nothing slews, so the amplifier alone cannot reach 64 ns.
- A ladder unit of half the resistance at the same area, with doubled
  switches, gate loads and final driver stages, a 1.2 pF bypass across XRC,
  a 1.5 times wider output stage and Cf 0.75 pF, read 61.8 ns at ss_hot,
  58.8 ns at ss_cold and 63.6° at ff_hot on the schematic core, at
  10.3 mW. With XRC at 1.6 kΩ instead of 2.1 kΩ the operating point at
  ss_cold failed and one probe landed with no current in the amplifier.

The last one is the proposal for the redrawn core. It was not taken into the
design here, because the benches simulate the drawn core, which would then
no longer match the schematic, and today's drawn core adds about 5 ns over
its schematic at ss_hot, more than the proposal's margin. Both targets stay
open in ``signoff/pending``.

Model spectrum read from point samples
--------------------------------------

The model's tone bench wrote one output sample every 12.5 ns and took the
spectrum from samples once a period, and every code step carried the glitch
of a one-LSB carry at its highest changed bit. Both hid most of the dynamic
error. The spectrum now comes from the exact mean of the output over every
100 ns period, every switching bit adds a make or a break impulse fitted from
the model bench's transient, and each code step leaves an area fitted
separately for rising and falling codes. With the parameter file of tt at
commit 4d6a82d the SFDR went from 72.0 dBc (point samples, one-carry glitch)
to 58.9 dBc. The step-area fits, each on the model bench's transient at tt:

- A lag proportional to the step, one for each direction, left 72 pV·s rms
  of residual (lags of 51 and 50 ns), so it was dropped.
- A lag that grows with the step size, −(lag + growth·|dv|)·dv, leaves
  8.2 pV·s rms at tt and 5.4 pV·s rms at ss_cold. The measured lag grows
  from 8 ns at 4-LSB steps to 11.5 ns at full scale. It is kept.
- Scaling the model's two time constants to realise that area failed,
  because the fitted step shape has a negative mean area (−2.0 ns, 4.7 %
  overshoot). The excess area is added as an impulse instead.

The bench's own checks now fail above 0.05 LSB. The bit weights with the
input error taken from code 0 alone read 0.160 LSB on the weight check,
because code 0 sits about 15 µV off the other held codes. A least-squares fit
of the input error over every held code reads 0.016 LSB.

The model bench's transient went from 77 to 56 periods, with one operating
point for each deck, which took one run at tt from 678 to 529 CPU s with
other runs on the machine. Step ceilings of 2 and 4 ns instead of 1 ns
saved nothing (74.0, 73.1 and 73.0 s for 12 periods). The transient costs
about 6 s a period, so the 180 s of the plan is out of reach while every
carry goes through the D pins at every corner.

Settling with slow transistors at 3.6 V
---------------------------------------

The settle row's corners pair slow transistors with 3.0 V. With the circuit
of commit c25d5b1 the same deck at ss with wcs passives, 3.6 V (VCM 1.8 V,
VREF 2.8 V) read 86.1 ns at −40 °C and 85.1 ns at 85 °C, against 80 ns
(``build/s19/base``). The falling step undershoots by about 34 mV near
35 ns, crosses back near 70 ns and then stays above its final value by up
to 0.78 mV at 76 ns. With a stiff supply in place of 0.5 Ω and 100 nF the
figure at −40 °C read 86.1 ns as well. The row ``settle_slow_high_supply``
of ``signoff/dac.toml`` now holds both temperatures.

We found the cause with a small-signal step, 0.5 µA into IOUT at code 1023
with the codes held, in a copy of the ``loop`` deck. It takes 20 s and
shows the same shape. The first overshoot is 3.9 % at both supplies, and the
second lobe is 0.093 % of the step at 3.6 V against 0.052 % at 3.0 V and
0.013 % at ss_hot, where the step instead approaches from one side.

- An ideal integrator in place of the amplifier (1.5 mS into 0.9 pF, Cf
  kept) gave 79.0 ns at ss, 3.6 V, −40 °C and 74.9 ns at ss_hot. The ring
  belongs to the loop of the integrator with the ladder at code 1023, not to
  the amplifier's inner poles. With 2 mS the same two read 61.9 and 75.8 ns.
- The ladder switches set its damping. With the 94 core devices that do not
  touch IOUT simulated at −40 °C (``trise``) inside the ss_hot deck, the
  second lobe grew from 0.013 % to 0.057 %. Their resistance rises with
  temperature and falls with gate drive, so the ring is worst cold and at
  3.6 V, and at ss_hot the same network leaves a slow tail of about 12 ns.
- The supply moves the answer by less than 0.1 ns, so it is not the cause.

The cure is more unity-gain frequency at code 1023 without losing phase
margin at code 0. Attempts, each first with the small-signal step and the
``loop`` deck at ff_hot, ff at 3.0 V and 85 °C, and ff_cold:

1. Cf alone at 0.43, 0.45 and 0.50 pF. The settle deck read 69.7 ns at ss,
   3.6 V, −40 °C with 0.45 pF, but 81.7 ns at ss_hot, and 0.50 pF read
   76.1 and 89.5 ns. A larger Cf damps the ring and lengthens the tail at
   ss_hot, so Cf alone has no room.
2. The Miller capacitor alone at 0.8 pF. The second lobe fell to 0.059 %,
   but the phase margin at ff_hot fell to 52.8°. With XRC at 1.5 kΩ, Rz at
   1.8 kΩ and 0.75 pF the lobe read 0.045 % and the margin 55.8°, at the
   edge of the phase_margin row.
3. A tail of 550 and 650 µA alone. The lobe fell to 0.058 % and 0.038 %,
   but the phase margin at ff_hot fell to 47.4° and 41.3°, because XRC's
   drop grows with the current and pushes XM3C further out of saturation
   (vds 107 mV below vdsat at ff_hot with 550 µA, against 14 mV).
   With XRC scaled to keep its drop, 550 µA read 60.3° at ff_hot.

We kept a tail of 550 µA (570 µA at tt), XRC at 1.28 kΩ at tt instead of
2.2 kΩ, which leaves XM3 0.13 V above vdsat at ss_cold and XM3C 0.14 V at
ff_hot, and the Miller capacitor at 0.85 pF. Cf and Rz are unchanged. The
settle deck at every crossing of 3.0 and 3.6 V with −40 and 85 °C
(``build/s19/B_settle30`` and ``B_settle36``, tt with typical, ss with wcs
and ff with bcs passives):

======  ==========  ==========  ==========  ==========
MOS     3.0 V −40   3.0 V 85    3.6 V −40   3.6 V 85
======  ==========  ==========  ==========  ==========
tt      56.4 ns     62.8 ns     64.4 ns     58.4 ns
ss      69.1 ns     77.2 ns     65.1 ns     71.0 ns
ff      45.3 ns     50.0 ns     56.4 ns     47.0 ns
======  ==========  ==========  ==========  ==========

At ss, 3.6 V, −40 °C the late overshoot now peaks at 0.36 mV against the
0.50 mV band. With a stiff supply the two worst crossings read 77.2 ns
(ss_hot) and 65.1 ns (ss, 3.6 V, −40 °C), as with the bench's source. At
ss_hot the figure moved from 75.6 to 77.2 ns, because the extra damping
lengthens the slow tail there. In the small-signal step Cf of
0.39 pF lets the cold ring out of the band again and 0.44 pF takes ss_hot
past 80 ns, so Cf sits between two edges about 6 % away. The ``loop`` deck
reads 57.9° at ff_hot and at least 57.5° at the four crossings of
``tb/crossings.toml`` on the extracted core, with 82.1 dB of gain at code
1023 at ss_hot.
