Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who
had only the requirements and the architecture. Each finding below was fixed in
the architecture before design work started, and no limit was eased. The last column names what in this
repository shows the fix holds. Where that test is not built yet, the row says
so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A standard-Vt input pair small enough for the summing-node budget has
       7 to 14 nV/rtHz of flicker noise at 1 MHz, and a pair large enough for
       the noise row loads the summing node so much that x4 settling at
       ss_hot takes 80 to 112 ns.
     - high
     - Input pair in nfet_01v8_lvt with at most 0.4 pF of gate per side,
       sinks at L of 2 um, pair current 250 uA.
     - ``noise`` bench at every corner, printing the input-referred share of
       each OTA and booster input device; ``settle`` at ss_hot.
   * - R2
     - With pfet_01v8 cascodes the PMOS cascode gates sit near 0.2 V at
       ss_cold, below the range of the NMOS-input booster, which then clips.
     - high
     - Main PMOS cascodes in pfet_01v8_lvt, putting the gates near 0.75 V at
       ss_cold.
     - ``dcgain`` prints v(gcp), v(gnp) and Vds minus Vdsat of the booster
       output devices at the end levels, at every corner.
   * - R3
     - Standard-Vt transmission gates are off near mid-rail at ss_cold and
       1.71 V, so the resets leave part of the previous sample.
     - high
     - Every transmission gate in nfet_01v8_lvt and pfet_01v8_lvt, the NMOS
       half sized for mid-rail nodes at ss_cold.
     - ``tests/test_switches.py`` sweeps each switch from 0 V to vdd at tt and
       ss_cold against its Ron budget; ``stair`` and ``settle`` at ss_cold.
   * - R4
     - The output reset carries the OTA offset current, so Cf stores
       gm R Vos and the x4 offset multiplier rises from 1.4 to about 2.
     - high
     - Output-reset switches sized for gm R of at most 0.3 at every corner.
     - ``offset`` with 30 mismatch samples prints the output difference when
       p1e falls (``reset_mv``); ``tests/test_switches.py`` holds the
       output-reset Ron under 85 Ohm.
   * - R5
     - The pixel staircase scored an overrange sample and a sample cut by a
       range change against the 4 mV row.
     - medium
     - gain4 changes only in the first half of phi1; every in-range sample is
       scored, the overrange sample is printed apart.
     - ``pixel`` at tt lists every sample and prints ``overrange_mv`` apart
       from ``error_mv``.
   * - R6
     - With the booster running, the fold-to-output current gain reads a
       -3 dB point far above the true folding pole.
     - medium
     - The pole is taken with the cascode gates held at AC ground, and the
       peaking with the booster running is printed beside it.
     - ``boost`` at every corner, printing the peaking beside the pole. The
       planted fault that must fail this row is not built yet and is listed in
       ``signoff/pending``. The fault ``booster_pair_length`` fails the
       neighbouring row, booster_above_bandwidth.
   * - R7
     - Held in the amplifying phase, the summing nodes and the CMFB control
       have no DC path, so the DC benches cannot hold their levels.
     - medium
     - Each floating node gets its level through 100 GOhm from a bench
       source, bounded searches set the levels, and small-signal figures are
       read at 100 Hz and above.
     - ``bench/parts/ac_setup.spice`` prints the searched operating point of
       the DC and AC benches at every corner; ``bench/parts/cmfb_start.spice``
       searches the CMFB level that every transient starts from at its own
       corner and mismatch sample, and ``settle`` prints the same nodes at the
       end of its first amplifying phase.
   * - R8
     - The first noise budget put source and sink Vdsat near 0.25 V, leaving
       10 to 60 mV of the stacks at ss_hot.
     - medium
     - Source and sink gm relaxed to 1.6 and 1.0 times the input gm, with
       80 mV of margin per stack.
     - ``dcgain`` at ss_hot and ss_cold prints Vds minus Vdsat of every stack
       device at the end levels.
   * - R9
     - The models configuration runs no DRC or LVS.
     - medium
     - The drawn core gets its own configuration of kind analog.
     - Not built yet: the core is not drawn. Listed in ``signoff/pending``.
   * - R10
     - The architecture ran every bench on the extracted core, while offset and noise
       are defined on the schematic.
     - low
     - The offset and noise benches keep the schematic after the core is
       drawn.
     - Not built yet: it applies once the core is drawn. Listed in
       ``signoff/pending``.
   * - R11
     - The x1 closed-loop bandwidth is about 1.5 times the crossover, so the
       booster margin above it was 1.2 to 1.6 times, not 2.
     - low
     - x1 bandwidth restated as 140 to 180 MHz, booster unity-gain frequency
       set at 1.5 times that bandwidth.
     - ``loop`` and ``boost`` at ss_cold and ff_hot.
   * - R12
     - Both ranges were said to load the input equally, and a 10 GOhm bias
       resistor had its corner near 23 Hz.
     - low
     - Text corrected, bias resistors raised to 100 GOhm.
     - Covered by the R7 runs.
