Design review
=============

The plan was reviewed before any circuit existed by reviewers who had only the
specification and the plan. They worked concrete cases by hand and with small
numerical models of the ladder and the loop, without circuit simulation. A
second reading of the plan added the cases numbered R2-1 and up. The table
keeps each case that held, what was changed for it, and what now covers it.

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
     - The model adds v_i·(1 + R_u·G(code)) from a table of unit ratios, with
       v_i including −(OUT − VCM)/A0. Weights are measured with IOUT and DUMP
       both held at VCM.
     - ``model_agreement`` row (not built yet, on the pending list)
   * - 4
     - Route resistance sat outside every budget and is invisible to a C-only
       extraction. 5 Ω on the DUMP route adds 0.12 LSB of DNL and 0.32 LSB of
       INL.
     - high
     - IOUT bus and DUMP route at most 1 Ω each, MSB leg wiring at most 4 Ω,
       one sense point. ``dac_core`` carries the full 1 Ω of each route as an
       estimated resistor, so the linearity rows see the worst allowed value.
     - ``linearity`` rows; layout route report (not built yet)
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
     - core configuration (not built yet)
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
     - One warm-started DC sweep over a decoded code source. The sweep still
       falls back to a cold operating point at most codes, so one run takes
       far longer than the 60 s planned (see ``doc/failures.rst``). The
       linearity rows are on the pending list until this is solved.
     - linearity run timed in the README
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
     - Not built yet. The layout script must fail when any route, contacts and
       vias included, exceeds its budget, and the extracted linearity runs
       must get the drawn route resistances inserted into the core netlist.
     - pending list (layout)
