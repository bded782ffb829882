Crossing runs
=============

The corners of the rows move process, supply, temperature and passives
together. ``make crossings`` takes them apart where the specification's ranges
allow, and runs the shortest bench of each block once at each crossing, outside
CI. The crossings are corners of ``tb/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - supply
     - temperature
     - rppd and cmim
   * - ss_cold_high
     - ss
     - 3.6 V
     - −40 °C
     - wcs
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 °C
     - bcs
   * - ff_passives_slow
     - ff
     - 3.6 V
     - 85 °C
     - wcs
   * - ss_passives_fast
     - ss
     - 3.0 V
     - −40 °C
     - bcs

VCM is half the supply and VREF 1 V above it at every crossing.

Results
-------

The figures come from the commands of ``make crossings``, run on 2026-12-26.
``startup``, ``servo``, ``offset_step_dev`` and ``opamp_step`` ran with ``--schematic`` on
commit 0c7409d, which changed the amplifier. ``loop`` ran on the same commit
with the extracted core, because the loop is compensated against the drawn
core's wiring on IOUT. ``driver_dev`` and ``register_dev`` ran with
``--schematic`` on commit 90f3678, with the driver that swaps the P devices of
both switches first and the N devices after a slow stage. ``bias_dev``,
``trim_offset_dev`` and ``trim_msb_dev`` hold one block each, none of which
changed after commit 9f05ea5, where they ran. Worst figure over the four
crossings:

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - figure
     - worst
     - at
   * - bias
     - ``bias_dev``
     - output current against its constant-gm formula
     - 7.6 %
     - ss_cold_high
   * - bias
     - ``startup``
     - ratio after every ramp and dip
     - 1.000
     - all
   * - opamp
     - ``loop``
     - phase margin
     - 57.5°
     - ff_hot_low
   * - opamp
     - ``loop``
     - amplifier gain at code 1023
     - 81.1 dB
     - ff_hot_low
   * - opamp
     - ``loop``
     - vds − vdsat of XM3C, XM4C and XMT at code 1023
     - 149, 170 and 258 mV
     - ff_hot_low, ff_hot_low, ss_passives_fast
   * - opamp
     - ``opamp_step``
     - steepest falling slope of the full-scale step
     - 120 V/µs
     - ff_hot_low
   * - trim_offset
     - ``servo``
     - servo phase margin
     - 70.0°
     - ss_passives_fast
   * - trim_offset
     - ``offset_step_dev``
     - offset trim step at OUT
     - 0.257 to 0.284 LSB
     - ss_cold_high, ff_hot_low
   * - trim_msb
     - ``servo``
     - servo phase margin
     - 62.6°
     - ss_passives_fast
   * - trim_msb
     - ``trim_msb_dev``
     - step, and range below and above the middle code
     - 0.194 LSB, −1.53 and +1.35 LSB
     - ff_passives_slow, ss_passives_fast
   * - driver
     - ``driver_dev``
     - edge skew between bits
     - 0.0043 ns
     - ff_hot_low
   * - driver
     - ``driver_dev``
     - least leg conductance during an edge, against one switch pair on
     - −0.06
     - ss_passives_fast
   * - dff
     - ``register_dev``
     - capture errors
     - 0
     - all

Every block works at every crossing, and every figure that a row of
``signoff/dac.toml`` holds is met. Three figures sit at an edge:

- At ff_hot_low the gain at code 1023 reads 81.1 dB against the 80 dB of
  ``loop_gain_top``. An earlier run read 79.5 dB with XM5 at 200 µm, and XM5
  went to 400 µm (see ``doc/failures.rst``).
- On the schematic core, which lacks the drawn wiring on IOUT, ``loop``
  reads 54.7° at ff_hot_low, below the 55° of ``phase_margin``, and 55.3° at
  ss_passives_fast. With the drawn core the same crossings read 57.5° and
  59.4°.
- With the new driver the leg is nearly open at the N swap at the slow
  crossings: both N devices of a pair are off for a moment and the P device
  holds the leg alone, where the previous driver kept 0.80 of one pair on.
  The carry glitch that this could raise is held by its row at the five
  corners (``doc/failures.rst``, "Carry glitch from the order of the gate
  edges").
