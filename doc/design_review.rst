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
     - ``headroom`` at every corner prints the input-referred share of each
       OTA and booster input device at 1 MHz; ``settle`` at ss_hot.
   * - R2
     - With pfet_01v8 cascodes the PMOS cascode gates sit near 0.2 V at
       ss_cold, below the range of the NMOS-input booster, which then clips.
     - high
     - Main PMOS cascodes in pfet_01v8_lvt, putting the gates near 0.75 V at
       ss_cold.
     - ``headroom`` prints v(gcp), v(gnp) and Vds minus Vdsat of every booster
       device at -0.8 V, 0 V and +0.8 V, at every corner.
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
       planted fault ``pcas_pair_on_fold`` must fail this row, and
       ``booster_pair_length`` the neighbouring row,
       booster_above_bandwidth.
   * - R7
     - Held in the amplifying phase, the summing nodes and the CMFB control
       have no DC path, so the DC benches cannot hold their levels.
     - medium
     - Each floating node gets its level through 100 GOhm from a bench
       source, bounded searches set the levels, and small-signal figures are
       read at 100 Hz and above. The searches and resistors were replaced by
       DC servos (R7 revised).
     - ``bench/parts/ac_setup.spice`` prints the operating point of
       the DC and AC benches at every corner; ``bench/parts/cmfb_start.spice``
       searches the CMFB level that every transient starts from at its own
       corner and mismatch sample, and ``settle`` prints the same nodes at the
       end of its last ordinary amplifying phase.
   * - R8
     - The first noise budget put source and sink Vdsat near 0.25 V, leaving
       10 to 60 mV of the stacks at ss_hot.
     - medium
     - Source and sink gm relaxed to 1.6 and 1.0 times the input gm, with
       80 mV of margin per stack.
     - ``headroom`` at every corner prints Vds minus Vdsat of every OTA,
       booster and bias device at -0.8 V, 0 V and +0.8 V.
   * - R9
     - The models configuration runs no DRC or LVS.
     - medium
     - The drawn core gets its own configuration of kind analog.
     - ``signoff/sespa_core.toml`` runs DRC (KLayout and Magic), LVS and
       extraction of the drawn core and its bias, with the row on the core's
       own DC gain. The planted fault ``input_dummy_drain`` must fail its
       LVS.
   * - R10
     - The architecture ran every bench on the extracted core, while offset and noise
       are defined on the schematic.
     - low
     - The offset and noise benches keep the schematic after the core is
       drawn. Revised below (R10 revised), because a configuration has one
       view.
     - See R10 revised.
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

Review of the first cut
-----------------------

The first cut was reviewed as built, with its netlists, benches and sign-off
run. Each row names the change and the run or test that shows it holds. A row
whose fix is not built yet says so, and its item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R13
     - At ss_hot and the end levels the cascodes sit below Vdsat, so dc_gain
       falls to 75.3 dB, and to 70.7 dB with low passives.
     - high
     - ``sespa_bias`` is a wide-swing cascode bias generator whose cascoded
       references sit at the drain levels of the devices they mirror, with
       the cascode and reset levels from current-fed diodes and no resistor.
       The sources are widened to 500 um for 0.20 V of Vdsat at ss_hot, and
       the fifth corner ss_hot_rclow is locked.
     - ``headroom`` on the leaf schematics prints Vds minus Vdsat of every
       OTA, booster and bias device at -0.8 V, 0 V and +0.8 V, and the
       project's row headroom holds the least of them to 50 mV.
   * - R14
     - The output common mode that the CMFB leaves moves with corner, and
       ``dcgain`` held it at vcm, so no row saw the cascode margin it costs.
     - high
     - Every mirror is drawn in fingers of its reference's width with the
       reference at the copy's drain level, and the CMFB steers 54 um of each
       sink (about 75 of 343 uA). The DC and AC searches find the level of
       the OTA's common-mode control at which the switched-capacitor CMFB
       balances, (output common mode - vcm) = (vcmctl - vnsnk), and
       ``dcgain`` prints the common-mode error at each level.
     - ``settle`` prints ``cm_error_mv`` after eleven periods that bring the
       CMFB to its periodic steady state, and the project's row cm_error
       holds it within 20 mV.
   * - R15
     - The loop benches ran on a hand copy of the core that nothing tied to
       the product and that the extracted core could not replace.
     - medium
     - ``bench/parts/sespa_loops.spice`` is the top level with its probes at
       the ports of an unchanged ``sespa_core``. The booster rows and the
       headroom table use ``bench/parts/sespa_leaves.spice``, built of the
       leaf schematics.
     - ``tests/test_assemblies.py`` holds both assemblies, probes removed, to
       ``spice/sespa.spice`` and ``spice/sespa_core.spice``, and finds the
       crossed booster of ``tests/cases/assemblies``.
   * - R16
     - The common-mode sense sources of ``sespa_boost_pcas`` are in triode,
       and both boosters' branch currents drift with corner.
     - medium
     - Both boosters' output branches are set to 20 uA by matched mirror
       fingers, the sense tails are trimmed, and the ncas booster's tail is
       raised to 60 uA.
     - The ``headroom`` table and row cover every booster device.
   * - R17
     - ``startup`` saved only the outputs, so a booster stuck near a rail
       could pass.
     - medium
     - ``startup`` saves the booster outputs, fold and sink nodes and vcmfb.
     - ``startup`` prints ``node_distance_mv``, their largest distance late in
       phi1 from their value in the last period, from 1 us after the supply
       settles.
   * - R18
     - Errors under 0.1 mV read as a missing unit prefix.
     - medium
     - ``as_printed`` on ``stair`` and ``startup``.
     - ``stair`` and ``startup`` at every corner.
   * - R19
     - booster_below_folding_pole took only the pole at the PMOS cascode
       sources.
     - low
     - The lower of the poles at fnp/fnn and at snp/snn, each with its
       cascode gates at AC ground.
     - ``boost`` at every corner prints both poles, each with the peaking of
       the running booster.
   * - R20
     - The sampled-noise estimate counted the kT/C of Cs twice.
     - low
     - kT/Cs once per side, the OTA's noise of the amplifying phase, and the
       output noise that the reset phase leaves on Cf.
     - ``noise`` prints each share; ``tests/test_noise.py``.
   * - R21
     - The leaves are label grids typed out from SPICE sources by a script,
       with no wires, so no schematic can be read as a circuit.
     - medium
     - The seven leaves are redrawn as wired xschem schematics (differential
       halves mirrored, stacks from vdd down to vss, the reason for each size
       beside the device), and the script and its SPICE sources are retired.
     - The netlists that xschem writes from the new schematics equal the old
       ones line for line, and ``signoff extract`` of the core reports an LVS
       match.
   * - R7 revised
     - The operating-point searches of R7 (alternating Illinois searches of
       the input offset and the CMFB level) find no root under mismatch, so
       dcgain gives no figure for 3 of the first 14 samples at tt.
     - medium
     - Two DC servos replace the searches and the 100 GOhm resistors: the
       summing nodes (the inputs, in the core bench) and the CMFB output take
       their levels through 1 GH from bounded servos of the output level and
       of the CMFB balance, filtered by 1 TOhm and 1 mF, so one DC solution
       holds both and nothing changes at 100 Hz and above.
     - ``make mismatch`` (dcgain over 30 samples at tt); every AC and DC
       bench at every corner in ``signoff run``; the figures of dcgain,
       core, loop, cmfb, noise, boost and headroom at tt before and after.
   * - R10 revised
     - signoff gives a configuration one view, so once the core's layout key
       is set the offset and noise benches also run on the extracted core.
     - low
     - Offset and noise run on the extracted core, which holds the same
       devices as the schematic, each finger with its own mismatch draw. The
       locked offset row says so.
     - ``offset`` over 30 samples and ``noise`` at every corner in
       ``signoff run signoff/sespa.toml``, on the extracted core.

Review of the signed-off design
-------------------------------

The signed-off design was reviewed on its sources and on runs of its own
benches. No locked row was broken; each finding costs margin or misstates a
result. The targets are rows of the project's own in ``signoff/sespa.toml``,
or in ``signoff/sespa_leaves.toml`` where a bench probes devices by name.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R22
     - model_agreement compares the errors at 80 ns, where model and
       transistors both sit near 1 uV, so any model that settles passes; the
       time constant was fitted on small steps, and the large step settles
       more slowly between 30 ns and 45 ns.
     - medium
     - The ``model`` bench holds a large x4 step of its own and fits the
       slow pole and the doublet from it; it prints the difference of model
       and transistors at 30 ns and 45 ns in percent of the transistors'
       error.
     - model_agreement_30ns and model_agreement_45ns, at most 25 %, at every
       corner; ``tests/test_model.py`` for the percentage. Unmet after two
       attempts, and listed in ``signoff/pending``.
   * - R23
     - The pcas booster's unity-gain frequency was 1.28 times the x1
       closed-loop bandwidth at ss_hot_rclow, against the plan's 1.5.
     - medium
     - pcas booster input pair at 60 uA a side and its tail at 80 uA, the
       ncas booster at 100 uA with its sinks at 70 uA, loads to match.
     - booster_margin, at least 1.5, at every corner.
   * - R24
     - The split of the output swing between sources and cascodes moved with
       corner, because the cascode-gate diodes MP1 and MK1 did not follow the
       sources and sinks; 19.1 mV of the project's 50 mV headroom were left
       at the crossing ff_hot_lowv.
     - medium
     - Sources and every vpsrc copy half as wide again, MP1 retrimmed, MK1 a
       standard-vt device near square so that vcasn follows the sink Vdsat.
     - headroom in ``signoff/sespa_leaves.toml`` at every corner, and at the
       crossings of ``make crossings`` (``doc/crossings.rst``); the crossing
       stands in ``signoff/pending`` while it is missed.
   * - R25
     - Noise was 9.40 against 10 nV/rtHz, nearly all thermal, from the sinks,
       the pair and the sources.
     - medium
     - Input devices at W = 80 um, nf = 4 each (gate 0.35 pF a side, inside
       the 0.4 pF budget), sinks narrowed to a higher Vdsat.
     - noise_margin, at most 8.8 nV/rtHz, at every corner; settle at ss_hot.
   * - R26
     - Offset sigma was 1.93 mV over 30 samples, about 80 % of it from the
       input pair.
     - medium
     - The wider pair of R25.
     - offset_margin, sigma at most 1.75 mV over the 30 samples at tt.
   * - R27
     - The bias generator draws 311 uA, its vtail and vnsnk legs 120 uA each.
     - low
     - Three attempts to run both legs at 20 uA with stacked units missed
       (design notes, Stacked references against the output common mode);
       the legs stay at 120 uA.
     - power_budget, at most 2.9 mW at tt, stands in ``signoff/pending`` with
       its figure.
   * - R28
     - The core's rings span the width of its widest row, and the input pair
       is one row, not the plan's two-by-two array.
     - medium
     - Not built in this revision: the core keeps its floorplan.
     - ``sespa_core_floorplan`` in ``signoff/pending``.
   * - R29
     - The pending row settle_tail_probe did not say exactly which probe
       signoff leaves unrenamed.
     - low
     - The row is restated, and ``settle`` prints the tail level as op_tail
       through its extracted name.
     - settle at every corner.
   * - R30
     - The noise bench printed no share for each device.
     - low
     - ``noise`` prints the six largest shares at 1 MHz with their cell,
       device, terminals and view (``tools/sespa_noise.py``).
     - noise at every corner; ``tests/test_noise.py``.
   * - R31
     - The datasheet called the tail after the fast settling the doublet of
       the gain boosting, which was not shown.
     - low
     - The tail was traced to the recovery of the vpsrc bias line (design
       notes, Slow tail after the large step), and the datasheet says so.
     - settle at every corner prints tail_tau_ns and tail_60ns_uv.
   * - R37
     - The datasheet gave 3 ns clock gaps, where the benches apply 3.5 ns,
       and Cs as the input load.
     - low
     - It gives the benches' clocks, the 3 ns case, and an input load above
       Cs.
     - phase_late at every corner.

Review of the plan beyond the specification
-------------------------------------------

The rows of this review that bear on drawing every block. R32, R34 and R36
belong to the power-down, the x2 range and the macro, which this revision
does not build.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R33
     - With every leaf extracted, device probes find nothing, and a fault
       that patches only a schematic leaves the extracted leaf unchanged.
     - high
     - The headroom bench and row moved to ``signoff/sespa_leaves.toml``, of
       kind models on the leaf schematics with the leaves' extracted wiring;
       each fault in a drawn leaf patches its schematic and its layout script
       together (``make netlists layout``); the bias row reads output currents
       through 0 V sources.
     - headroom in the leaves configuration at every corner; each fault
       caught in a whole run of its configuration.
   * - R35
     - The 30 fF wire estimates in the top level were ideal elements, which a
       macro's LVS against it cannot match.
     - medium
     - The estimate is ``bench/parts/sespa_top_wires.spice``, which every
       whole-amplifier bench includes; ``spice/sespa.spice`` holds no ideal
       element.
     - ``tests/test_assemblies.py``; every whole-amplifier bench.
