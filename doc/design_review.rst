Design review
=============

The plan was reviewed before any circuit existed by reviewers who had only the
specification and the plan. They worked concrete cases by hand and with small
numerical models of the ladder and the loop, without circuit simulation. A
second reading of the plan added the cases numbered R2-1 and up, and a third,
after the first circuit landed, the cases R3-1 and up, and a fourth, after the
core was drawn, the cases R4-1 and up. The table keeps each case that held,
what was changed for it, and what now covers it. R4-8 to R4-14, R4-16 to
R4-18 and R4-20 concern the drawn blocks and the I/Q pair, which are not built
yet, and stand open at the end of the table. Cases found later, in the
project's own runs and documents, are numbered F-1 and up.

Severity is high where a binding row would be missed or read falsely, medium
where the margin goes, and low or risk where only a bench or the schedule is at
stake.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - Settling budget left out the Rf·Cf pole. At ss_hot with GBW 60 MHz,
       Rf·Cf 8 ns and 0.6 pF on IOUT the step takes 89 to 111 ns, and even an
       ideal amplifier needs 74 ns.
     - high
     - Settling is budgeted on the closed two-pole response at code 1023.
       GBW at least 100 MHz at tt and 80 MHz at ss_hot, output pole at
       least 3 × GBW, Cf near 0.32 pF, IOUT at most 0.5 pF.
     - ``settle`` row at five corners
   * - 2
     - A loop broken at the amplifier output unloads it. Code 0, tt, gm2 3 mS:
       the real margin is 51° while the bench reads 70°.
     - high
     - Tian's method at the amplifier output with Rf, Cf, ladder and load in
       place. ``dac_core`` brings the amplifier output (AO) and the OUT net
       out as separate pins for the probe.
     - ``phase_margin`` row; nulling-resistor fault
   * - 3
     - The model had no term for the offset times the code-dependent noise
       gain. A residual offset of 0.16 to 0.24 mV makes model and transistor
       INL differ by 0.37 to 0.47 LSB at tt.
     - high
     - The model adds v_i·(1 + R_u·G(code)), with G solved from the ladder and
       its switch resistances and v_i including −(OUT − VCM)/A0. The model
       bench takes the weights from the macro's own transient through its D
       pins and solves the same equation for them, so the offset term is taken
       out of each weight.
     - ``model_agreement`` row at tt, three seeds; ``tests/test_model.py`` and
       ``tests/test_model_bench.py``
   * - 4
     - Route resistance sat outside every budget and is invisible to a C-only
       extraction. 5 Ω on the DUMP route adds 0.12 LSB of DNL and 0.32 LSB of
       INL.
     - high
     - IOUT bus and DUMP route at most 1 Ω each, MSB leg wiring at most 4 Ω,
       one sense point. ``dac_core`` carries the full 1 Ω of each route as an
       estimated resistor, so the linearity rows see the worst allowed value.
     - ``linearity`` rows; ``make layout`` route report
   * - 5
     - DNL at the bit-8 carry had no margin with a trim step taken from the
       constant-gm current. A 3σ seed trimmed at 27 °C and held at ss_cold
       reads 0.83 to 0.90 LSB.
     - medium
     - Both trim steps come from VREF − VCMF across unit resistors, through a
       servo that holds the reference string at VREF. Unit 3 µm × 180 µm.
     - ``dnl`` and ``zero_scale`` rows, five corners, ten seeds
   * - 6
     - Offset trim step above 0.5 LSB at the ends of the temperature range:
       0.45 LSB at 27 °C with 20 % drift gives 0.54 LSB.
     - medium
     - Step 0.3 to 0.4 LSB at 27 °C, and the largest step over the whole
       trim range is a row.
     - ``offset_trim_step`` row
   * - 7
     - The start-up bench could not see a start-up branch that never lets go,
       and the fast ramp reached the pin slowly through the decoupling.
     - medium
     - Row bounded at 1.05 as well; a run is void if the start-up branch still
       carries over 1 % of the bias current; fast ramp decoupled on the source
       side; dips to 1.5 V and 2.0 V.
     - ``startup`` row
   * - 8
     - A failed operating point falls back to a 10 µs transient, which leaves
       the VCM pin near 0.16 V and the amplifier in triode.
     - medium
     - Every bench sets the fallback transient to 2 ms and voids its run
       unless the VCM pin is within 1 mV of vcm and the bias current is
       within 20 % of its design value. The bias resistor is one ladder unit,
       so the bench reads the current as v(rs) over a unit readback and holds
       it against 10.22 µA × (15561 Ω / R_u)² × (T / 300.15 K)^0.73, a law
       that stays within 7.6 % at every corner and supply crossing.
     - guard in every bench
   * - 9
     - Trims not found at the specified conditions.
     - medium
     - The linearity bench trims at trim_temp and trim_vdd with VCM at half
       of trim_vdd and VREF 1 V above it, reads a unit resistor back at both
       temperatures, and voids the run if the temperature did not move.
     - ``linearity`` bench; ``ru_trim_ohm`` and ``ru_corner_ohm`` in its log
   * - 10
     - A shorted nulling resistor does not fail phase margin (60° becomes 58°).
     - medium
     - The planted fault leaves the nulling resistor open, so the Miller
       capacitor floats.
     - the fault itself
   * - 11
     - Kind models has no DRC or LVS, so the layout fault has nowhere to run.
     - medium
     - The drawn core gets ``signoff/core.toml`` of kind analog.
     - ``signoff/core.toml``, ``leg_unit_dropped`` fault
   * - 12
     - Make-before-break by crossing level does not hold: at ss_cold both
       gates of a transmission gate are off from 0.5 V to 2.7 V.
     - low
     - The drivers order the edges in time.
     - ``convert`` and ``settle`` at five corners
   * - 13
     - Trim reference current returned through the VCM pin moves the
       amplifier's reference by 1 mV per µA across the bench's 1 kΩ.
     - medium
     - Trim reference currents return to VCMF.
     - ``zero_scale`` row
   * - 14
     - CPU time of a cold operating point for each code: 57 to 286 s per
       linearity run.
     - risk
     - The warm-started sweep over all codes fell back to a cold operating
       point at most codes (1948 CPU s at tt). It was replaced by about 67
       measured operating points and a rebuild of the other codes (R3-1).
     - linearity run time in the README
   * - 15
     - Input pair headroom at ss_cold: 0.07 to 0.3 V left for the tail at
       3.0 V with the well at VDD.
     - risk
     - Input pair in its own well tied to its source.
     - ``convert``, ``loop`` at ss_cold
   * - R2-1
     - No row checks the 1.0 V span. If every leg drops 30 mV alike, or Rf is
       two units in parallel, DNL, INL, convert, zero scale and settling all
       still pass.
     - high
     - The linearity bench prints VCM − OUT at code 1023 (``fs_v``). A project
       row holds it within ±0.5 % of 1023/1024 V at every corner and seed.
       The block bench ``tb/blocks/ladder_dev.sp`` prints the absolute MSB
       switch drop, 3.7 mV at tt and 5.9 mV at ss_hot (schematic), which
       shortens the span by 0.4 % to 0.6 %. The long linearity run at tt
       (``make linearity-long``, schematic) reads 0.9943 V, close to the
       lower bound.
     - ``full_scale`` row in ``signoff/dac.toml``
   * - R2-2
     - Extracted DNL and INL rows would contain no route resistance, because
       the extraction is C-only and the wire estimates go with it. 60 Ω in the
       bit-8 leg moves the 255 to 256 step by 0.49 LSB unseen.
     - high
     - ``make layout`` writes every route it draws and ``tools/route_budget.py``
       fails the build when a route is over its budget or the DNL sum of the
       series links and buses passes 0.05 LSB (R3-8). ``make linearity-rc``
       sweeps all 1024 codes on Magic's extraction with wire resistance and
       on the C-only one. Their DNL differs by 0.008 LSB at tt.
     - ``tests/test_route_budget.py``; route report of ``make layout``
   * - R3-1
     - Linearity could not run in CI. One warm-started sweep of all 1024 codes
       took 1948 CPU s at tt.
     - high
     - The bench measures about 67 operating points and rebuilds every other
       code from the ladder equation (``tools/superpose.py``). One run takes
       about 110 CPU s at tt on the schematic and 125 s on the extracted core.
       ``make linearity-long`` keeps the full sweep. For seeds 1 and 2 at tt
       its DNL and INL agree with the bench within 0.0013 LSB (schematic).
     - linearity rows at five corners and ten seeds; ``make linearity-long``
   * - R3-2
     - Full scale fell with the common switch drop, 0.9943 V at tt against
       0.994 V.
     - medium
     - An always-on switch of 128 units sits in series with Rf at its IOUT
       end. The extracted core reads 0.9984 V at tt.
     - ``full_scale`` row at five corners and ten seeds
   * - R3-3
     - Carry glitch of 641 pV·s at 511 → 512.
     - high
     - Dummy gates hold every gate line at the MSB's load (skew below 7.2 ps
       at every corner). Only the bus-end unit of the series chains of bits 0
       to 2 switches, and the PMOS unit is 0.4 µm. The driver swaps the P
       devices of both switches of a leg first and the N devices after a slow
       stage, from complementary inputs, so the IOUT shares of the arriving
       and the leaving legs add up to one at every instant. The glitch reads
       37.0 pV·s at worst over the five corners with the extracted core
       (175.3 pV·s with the previous driver, see ``doc/failures.rst`` and
       R4-23).
     - ``carry_glitch`` row; ``driver_dev`` block bench
   * - R3-4
     - Mismatch could be silently absent.
     - medium
     - Every bench prints ``ru_ohm``, the lone unit at the corner. Its spread
       over the ten seeds of the linearity runs is in the README.
     - README record
   * - R3-5
     - Output voltages do not superpose; a plain sum is wrong by 0.456 LSB at
       code 511 with a 0.2 mV offset.
     - high
     - The rebuild probes V(IOUT), V(DUMP), V(VREF) and the switch end of every
       leg, and solves the ladder with the switch resistances of each leg and
       side. Its tests include the ideal-ladder answers and the 0.456 LSB case.
     - ``superposition`` row; ``tests/test_superpose.py``
   * - R3-6
     - The top codes were never measured, where the output stage runs out of
       room.
     - high
     - Code 1023 and every upper carry are measured. The loop bench prints the
       amplifier gain at code 1023. It read 79.5 dB at ff, 85 °C and 3.0 V
       (``make crossings``), so XM5 went from 200 to 400 µm (82.9 dB worst at
       the five corners).
     - ``loop_gain_top`` row at five corners
   * - R3-7
     - The model bench still swept 1024 codes.
     - high
     - The model bench runs the linearity bench for the transistor INL and the
       trims, and one transient of 77 clock periods through the pins for the weights,
       trim tables, glitches and settling, run as two halves side by side. One
       run took 436 s on average in the clean-clone CI run of commit df815bc.
     - ``model_agreement`` and ``sfdr`` rows
   * - R3-8
     - A C-only extraction hides route resistance from every DC row.
     - medium
     - The layout script writes every route, and ``tools/route_budget.py``
       holds each to its own budget from its DNL sensitivity. The legs carry
       wiring scaled with their switch units, so they are held to 4 Ω × 64 over
       the units and their common effect is computed with every route in place
       at once (0.032 LSB). The series links and the IOUT and DUMP routes sum to
       0.040 LSB against 0.05 LSB.
     - ``make layout``; ``tests/test_route_budget.py``; ``make linearity-rc``
   * - R3-9
     - The Rf switch doubles the switch capacitance on IOUT.
     - medium
     - On the schematic the phase margin rose and settling at ss_hot stayed
       near 69 ns, so Cf stayed at 0.35 pF. The drawn core adds 265 fF more,
       and settling then misses 80 ns at some corners. The tail current went to
       450 µA with a 2 pF capacitor on PB. With the extracted core the falling
       step read 116.0 ns at ss_hot. The tail was the slowest mode of the
       ladder's LSB end, slowed by its drawn wiring capacitance. The LSB end
       was redrawn with a quarter of that capacitance, and Cf, Rz and the
       Miller capacitor were retuned (0.415 pF, 1.4 kΩ, 0.9 pF). Settling
       then meets 80 ns at every corner, with 0.6 ns to spare at ss_hot.
     - ``settle`` and ``phase_margin`` rows
   * - R3-10
     - The trims' reference servos are feedback amplifiers whose stability no
       row shows.
     - medium
     - The error amplifier's feedback input is a pin of its own (SENSE),
       joined to X in ``dac_core``. ``tb/servo.sp`` opens each loop there and
       measures it by Tian's method with the amplifier, ladder and bias in
       place.
     - ``servo_offset_pm`` and ``servo_msb_pm`` rows
   * - R4-1
     - The tone bench sampled OUT once every 12.5 ns, so about half of each
       glitch area never reached the spectrum.
     - high
     - The spectrum is taken from the exact mean of the output over every
       100 ns period (``tools/spectrum.py``), for the model and for the
       transistor tone alike. With the parameters of tt at commit 4d6a82d the
       model's SFDR fell from 72.0 to 58.9 dBc.
     - ``sfdr`` row; ``tests/test_model.py`` plants a glitch area on bits 9,
       8 and 6 and finds its spur within 0.5 dB of the closed form
   * - R4-2
     - Every tone step got the glitch of a one-LSB carry at its highest changed
       bit.
     - medium
     - Every switching bit adds a make or a break impulse fitted from the
       model bench's transient, and each step leaves an area fitted for each
       direction with a lag that grows with the step (8.2 pV·s rms at tt).
     - ``make tone-transistors`` against the model (README)
   * - R4-3
     - model_agreement compared bit weights, not the transfer.
     - medium
     - The bench prints the agreement at the 48 measured codes alone, held by
       the project row ``model_agreement_measured`` (0.032 LSB at worst).
       Against the full sweeps of ``make linearity-long`` on commit 90f3678
       the model's INL agrees within 0.036 and 0.048 LSB at seeds 1 and 2,
       the figures the bench prints against the rebuilt transfer (README).
     - ``model_agreement_measured`` row; README record
   * - R4-4
     - The model bench's own consistency checks gated nothing.
     - low
     - The bench exits with an error when a check exceeds 0.05 LSB. Fitting
       the input error over every held code took the weight check from
       0.160 to 0.016 LSB.
     - ``tests/test_model_bench.py``
   * - R4-5
     - Measurement code without tests.
     - low
     - Known-answer, band, scaling and garbled-file tests of ``post_noise``,
       the SAR tester ADC and the clock strobe compiled in Icarus against
       known answers (``model/trim_cosim_tb.sv``), and the failing inputs of
       ``read_transfer`` and ``hold_error``.
     - ``tests/``
   * - R4-6
     - Settling and phase margin sat at their limits.
     - high
     - Unmet. With the new driver settling reads 74.3, 68.6 and 75.6 ns at
       tt, ss_cold and ss_hot in the clean-clone run of commit 420dfd6, and
       the phase margin 56.9° at ff_hot. The amplifier alone within the
       power row reaches 72.1 ns at ss_hot, so the lever is a ladder unit of
       half the resistance at the same area, which reads 61.8 ns and 63.6° on
       the schematic core (``doc/loop_margin.rst``). A reviewer given only
       the specification, the plan and that note found it a go with named
       changes: Cf chosen again with the drawn core's wiring capacitance
       (ζ falls from 0.86 to 0.81 with 0.47 pF more on IOUT), XRC near
       1.85 kΩ with a two-state operating-point check at ss_cold, the switch
       readback at 1 µA, the lone-unit readback on the new unit, the route
       gate halved and an 11 µm pitch, and every row at five corners on the
       extracted new core. The unit change waits for the redrawn core.
     - ``signoff/pending`` (settle-64ns, phase-margin-62)
   * - R4-7
     - Stale figures and crossings.
     - low
     - The XRC and input-pair comments give the figures read at tt. The loop
       bench prints vds − vdsat of XM3C, XM4C and XMT at code 1023, and voids
       its run if it cannot read them. ``make crossings`` was run for every
       block on the current circuit (``doc/crossings.rst``). XM3C has 14 mV
       less than vdsat at ff_hot and 2 mV more at ff_hot_low, where the gain
       at code 1023 still reads 80.9 dB.
     - loop bench print; ``doc/crossings.rst``
   * - R4-15
     - CI would not land on a 2-core machine.
     - high (schedule)
     - Unmet. The clean-clone run of commit 420dfd6 took 246.8 CPU minutes
       and 41.5 minutes on 8 cores, against 180 CPU minutes, so about
       123 minutes of work on 2 cores. Failing gmin steps are cut off
       after 15 iterations in the linearity deck, the model bench's transient
       went from 77 to 56 periods, and the model's planted fault is judged on
       the nominal run at tt. The model bench (about 480 CPU s a run, eleven
       runs with its fault) is the next cut. No row, corner, seed or fault
       was dropped.
     - CI record in the README
   * - R4-19
     - The CPU budget was already exceeded.
     - high
     - The budget was re-based on the measured figures (README, "Running
       it"), and each bench's CPU time was measured one run at a time. Still
       over 180 CPU minutes, as R4-15 says, and on ``signoff/pending``
       (``ci-cpu``).
     - CI record in the README
   * - R4-21
     - The README's main job failed from a fresh clone.
     - medium
     - Every make target that simulates depends on the extracted core and the
       vectors, which are built where missing or older than their sources, and
       ``make layout`` installs the Python packages first. ``make convert``
       from a fresh clone with an empty HOME builds the core and runs.
     - a fresh-clone ``make extracted`` then ``make setup``, in that order
   * - R4-22
     - Vector files longer than 10 µs broke every transient.
     - high
     - PWL times are written with 12 significant digits.
     - ``tests/test_gen_vectors.py`` with a vector file longer than 10 µs
   * - R4-23
     - The transistors' own dynamic nonlinearity sets the SFDR.
     - high
     - Rising and falling steps differ because of the switching, not the
       amplifier: current steps of ±22.3 µA into IOUT settle with 7.93 and
       7.96 ns times the step, and the IOUT bump has the same area both ways.
       The IOUT shares of the arriving and the leaving legs did not add up to
       one during the overlap, and the gate-edge kicks drained to DUMP through
       it. The driver now swaps the P devices of both switches first and the N
       devices after a slow stage, from complementary inputs. The carry glitch
       went from 175.3 to at most 37.0 pV·s over the five corners. On the
       fifth of the six driver circuits tried, 19 large steps at tt fit
       8.28 ns times the step with 85 pV·s rms left, against 250 before,
       three times smaller, not five. What is left follows
       the final code (the loop's noise gain), so a faster loop is the next
       lever. The model fits the step area for each direction, and the
       transistor tone decides (README).
     - ``make tone-transistors``; ``carry_glitch`` row
   * - F-1
     - At ss and 3.6 V the falling full-scale step rang out of the band
       (86.1 ns).
     - high
     - A 550 µA tail, XRC 1.28 kΩ and a 0.85 pF Miller capacitor damp the
       loop at code 1023.
     - ``settle_slow_high_supply`` in ``signoff/dac.toml``
   * - F-2
     - A load tied to the VCM pin's net would draw its current through the
       1 kΩ source.
     - high
     - The load row and the VCM pin now say where the load returns.
     - ``doc/datasheet.md``
   * - R4-8
     - Metal3 to Metal5 risers lie over six of the nine series units and over
       no leg; a 0.1 % stress shift of the six gives 0.34 LSB of DNL before
       trim.
     - high
     - Open. The core is redrawn with no metal over any body, and the layout
       script measures the metal over each body and fails where they differ.
     - ``signoff/pending`` (core-redraw)
   * - R4-9
     - The series units and Rf are not centred; a 1 %/mm gradient gives 0.142
       LSB of DNL before trim.
     - medium
     - Open. The series units and Rf are interleaved about the array centre in
       the redrawn core.
     - ``signoff/pending`` (core-redraw); ``dnl_core`` row
   * - R4-10
     - No fill exclusion and no guard ring around the array.
     - medium
     - Open. Nofill layers over the array and its routes and a substrate guard
       ring come with the redrawn core.
     - ``signoff/pending`` (core-redraw)
   * - R4-11
     - The route gate holds at 27 °C and typical sheet resistance only (1.12 Ω
       on DUMP at 85 °C).
     - medium
     - Open. The gate moves to 85 °C and the maximum sheet and via resistance
       with the redrawn core.
     - ``signoff/pending`` (core-redraw)
   * - R4-12
     - The own kit-rule script sizes LU.b with square corners, ignores
       PWell:block and takes the wide-metal spacing from any edge.
     - low
     - Open. Euclidean reach, blocks honoured and spacing from the wide part,
       each with a test geometry.
     - ``signoff/pending`` (core-redraw)
   * - R4-13
     - The finger merge has latent faults (no reset at ``.subckt``, ng > 1
       inputs, drain equal to source).
     - low
     - Open. Each is fixed with a test when the amplifier and the bias are
       drawn, the first layouts that reach them.
     - ``signoff/pending`` (core-redraw)
   * - R4-14
     - The core is twice its area (188 501 µm² with an empty quarter).
     - medium
     - Open, with the floorplan of the whole macro.
     - ``signoff/pending`` (core-redraw)
   * - R4-16
     - Held offset drift enters the full scale, so the I/Q gain match cannot
       hold 0.5 LSB at the corners.
     - high
     - Open. The I/Q pair is not built; its match is defined on the span
       OUT(0) − OUT(1023).
     - ``signoff/pending`` (iq-pair)
   * - R4-17
     - A 5-bit gain trim over ±3.9 LSB sits exactly on its 0.25 LSB step row.
     - high
     - Open. The pair's gain trim takes 6 bits of 0.2 LSB over ±6.3 LSB.
     - ``signoff/pending`` (iq-pair)
   * - R4-18
     - A current from VREF − VCM and a Kelvin tap at the amplifier input set
       no gain.
     - medium
     - Open. Both routes are struck; the trim's hand calculation is reviewed
       before its circuit.
     - ``signoff/pending`` (iq-pair)
   * - R4-20
     - The core cannot reach 0.10 mm² at the 10 µm pitch and today's switch
       tiers.
     - medium
     - Open. Core ≤ 0.12 mm² and macro ≤ 0.20 mm² with a tighter pitch or a
       shorter unit, which the half-resistance unit of R4-6 would also give.
     - ``signoff/pending`` (core-redraw)
