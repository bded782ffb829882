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

All figures come from one ``make crossings`` run on 2026-12-25 of commit
b7a819e (450 µA amplifier tail, gate-load dummies), before the leg switch
unit went to a 0.4 µm PMOS with only the bus-end unit of the lower legs
switching. Of the later circuit, only the two amplifier benches were run
again, once the compensation changed to Rz 1.4 kΩ, Cf 0.415 pF and a 0.9 pF
Miller capacitor (commit 45cdf51, ``--schematic``). ``loop`` read 56.6° of
phase margin and 80.9 dB of gain at code 1023 at ff_hot_low, its worst
crossing, and ``opamp_step`` a falling slew rate of 111 V/µs there. The other
benches have not been run on the later circuit. In that run the benches that
include ``ladder_core`` simulated the extracted core. ``register_dev`` stopped
there, because its replica switches need the schematic's ``ladder_switch``, and
it was run again with ``--schematic``, which the target now passes to every
bench. Worst figure over the four crossings:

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
     - 62.0°
     - ff_hot_low
   * - opamp
     - ``loop``
     - amplifier gain at code 1023
     - 80.9 dB
     - ff_hot_low
   * - opamp
     - ``opamp_step``
     - falling slew rate
     - 112 V/µs
     - ff_hot_low
   * - trim_offset
     - ``servo``
     - servo phase margin
     - 70.0°
     - ss_passives_fast
   * - trim_offset
     - ``offset_step_dev``
     - offset trim step at OUT
     - 0.288 to 0.318 LSB
     - ss_cold_high, ff_hot_low
   * - trim_msb
     - ``servo``
     - servo phase margin
     - 62.6°
     - ss_passives_fast
   * - trim_msb
     - ``trim_msb_dev``
     - step, and range below and above the middle code
     - 0.194 LSB, −1.52 and +1.35 LSB
     - ff_passives_slow, ss_passives_fast
   * - driver
     - ``driver_dev``
     - edge skew between bits, least leg conductance during an edge
     - 0.060 ns, 0.80
     - ss_passives_fast, ff_passives_slow
   * - dff
     - ``register_dev``
     - capture errors
     - 0
     - all

Every block works at every crossing. The one miss was the amplifier gain at
code 1023 in an earlier run at ff_hot_low, 79.5 dB against the 80 dB of the
``loop_gain_top`` row, with XM5 at 200 µm. XM5 went to 400 µm (see
``doc/failures.rst``). The case stays in ``make crossings``, where it now reads
80.9 dB, and is not a row of its own, because ``signoff/dac.toml`` cannot add a
corner without running every row there.
