Design failures
===============

Each entry is a failure met while building the first cut, with its cause and
the fix. Every figure is from the schematic. Bench figures come from
``signoff sim`` runs of the named bench at the named corner with no mismatch
sample, and the solver figures from test copies of the linearity deck run by
ngspice directly, as each entry says.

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

The warm-started sweep over all 1024 codes falls back to a cold operating point
with gmin stepping at most codes, because Newton's method does not converge
from the previous code once a driver flips. One fallback costs about 500
iterations, against some 50 for a converged step, so a run takes many minutes
against the 60 s of the plan. What we tried and saw, on 16 codes at tt:

- Gate levels from ideal sources in place of the drivers (a test deck only)
  converged at every code in 1 s. So did ten extra inverter chains on the same
  supply. The delay chain feeding the NAND of the make-before-break logic was
  enough to bring the fallbacks back.
- Smaller code steps (down to a tenth of a code), a Gray-code order, a larger
  iteration limit (up to 1000), looser tolerances, gshunt, gmin and gminfactor
  did not remove the fallbacks.

- A quasi-static transient staircase in place of the DC sweep (each code held
  1 µs, 5 ns ramps, truncation error control relaxed) matched the DC solution
  within 0.03 µV and ran about ten times faster on 16 codes. On the whole
  sweep it stopped with "timestep too small" at VDD a fraction of a nanosecond
  before the end of a ramp, at different codes for every setting we tried
  (truncation tolerance 10 to 1e6, shorter maximum step, trapezoidal rule,
  looser tolerances). With the default truncation control it ran, but slower
  than the DC sweep.

The cause is not found yet. Until it is, the linearity rows stand on the
pending list, and their figures come from a long run outside CI.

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
