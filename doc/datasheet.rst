SESPA datasheet
===============

SESPA is a fully differential switched-capacitor programmable-gain amplifier
for the shared readout path of an image sensor, in SKY130. It samples the
differential pixel signal from the column multiplexer on bottom-plate-sampled
MIM capacitors in phi1 and drives the chip's ADC in phi2, at 5 MS/s, with a
gain of 1 or 4 chosen by a static pin. The amplifier is a gain-boosted,
NMOS-input folded-cascode OTA with a switched-capacitor CMFB. Two
differential boosters regulate its cascodes, which raises the DC gain above
80 dB without a second stage, so a -0.8 V to +0.8 V output step into the ADC
settles to 0.05 % of full scale (0.8 mV) well inside 80 ns.

.. image:: block_diagram.png
   :alt: SESPA block diagram

Every block is drawn as a cell of its own: the core (``sespa_core``: the OTA,
both boosters and the CMFB), the bias generator (``sespa_bias``), the gain
network (``sespa_gain``) and the switch drivers (``sespa_phases``). Only the
wiring between the cells is an estimate, 30 fF on each summing node, in
``bench/parts/sespa_top_wires.spice``, which every whole-amplifier bench
includes.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - in
     - differential pixel signal from the column multiplexer, each 0.3 V to 1.1 V
   * - voutp, voutn
     - out
     - differential output around vcm, full scale -0.8 V to +0.8 V, into the ADC's 1.5 pF per side
   * - vcm
     - in
     - output common-mode reference from the ADC, 0.85 V
   * - phi1, phi2
     - in
     - non-overlapping clocks, 0 V to vdd; phi1 samples, phi2 amplifies
   * - gain4
     - in
     - range select, high for x4 and low for x1, static, changed only in the first half of phi1
   * - ibias
     - in
     - 20 uA bias current into the pin
   * - vdd, vss
     - supply
     - 1.71 V to 1.89 V

Operation
---------

In phi1 the summing nodes are reset to vcmi on the early phase p1e, the
bottom plates of Cs track the input on the late phase p1, and the outputs are
reset to vcm. p1e falls at least 0.5 ns before p1, so the sampling instant does
not depend on the signal. With the 3.5 ns gap of the operating conditions, p1
falls at least 1 ns before phi2 rises. p1 follows phi1 alone, so a 3 ns gap
takes 0.5 ns off that margin and leaves less than 1 ns at ss_hot, where
phase_late is 1.367 ns on the extracted cells in the sign-off run of
``signoff/sespa.toml``. The 3 ns case was not simulated.

In phi2 the bottom plates of the two sides are shorted together, and the
sampled differential charge moves onto Cf, so the output is
(Cs/Cf)(vinp - vinn). The ADC samples the output at the falling edge of phi2.

.. list-table::
   :header-rows: 1

   * - Range
     - Cs per side
     - Cf per side
     - Gain
   * - x4 (gain4 high)
     - 2.0 pF
     - 0.5 pF
     - 4
   * - x1 (gain4 low)
     - 1.25 pF
     - 1.25 pF
     - 1

Each input pin is loaded by Cs and also by the bottom-plate, switch and wiring
capacitance of the gain network, so its load is larger than Cs.

The capacitors are 0.25 pF units of cap_mim_m3_1. Cx (three units per side)
joins Cs in x4 and Cf in x1, so both ranges use the whole array. There is no
trim, and offset is given untrimmed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - bias current into ibias
     -
     - 20
     -
     - uA
   * - vcm
     -
     - 0.85
     -
     - V
   * - sample rate
     -
     - 5
     -
     - MS/s
   * - phi1 high
     -
     - 96.5
     -
     - ns
   * - gap from phi1 falling to phi2 rising
     -
     - 3.5
     -
     - ns
   * - phi2 high
     -
     - 96.5
     -
     - ns
   * - gap from phi2 falling to phi1 rising
     -
     - 3.5
     -
     - ns
   * - clock edges (0 % to 100 %), source resistance
     -
     - 0.5, 100
     -
     - ns, Ohm
   * - ADC load per side
     -
     - 1.5
     -
     - pF

The clock times are taken between 50 % points at the source, ahead of the
100 Ohm, as ``bench/parts/clocks.spice`` applies them in every bench.

The five sign-off corners span these conditions: tt at 1.8 V and 27 C; ss at
1.71 V and -40 C (ss_cold) and at 1.71 V and 85 C (ss_hot), both with
resistors and capacitors high; ff at 1.89 V and 85 C with them low (ff_hot);
ss at 1.71 V and 85 C with them low (ss_hot_rclow).

Electrical characteristics
--------------------------

Every row of the specification and the project's own rows are listed below
as ``signoff run signoff/sespa.toml`` judged them in the sign-off run of this
revision. Min and max are the least and greatest value over the five corners,
with the corner where each was met, and Typ is the value at tt. The offset is
the sigma over 30 fixed-seed mismatch samples at tt. The view says what was
simulated:

- extracted: every cell (core, bias generator, gain network and switch
  drivers) as extracted with its wiring capacitance, and the estimated
  wiring between the cells;
- schematic: the leaf schematics carrying the core's extracted wiring, for the
  booster rows, whose loops can only be broken inside the core;
- model: the real-number model, whose terms the ``model`` bench fits from
  block runs on the extracted cells at the same corner.

.. include:: characteristics.rst

The table is generated by ``tools/datasheet_table.py`` (``make datasheet``)
from ``spec/values.csv`` of that run, and ``make test`` compares it with the
table that its own sign-off run gives.

The project's headroom row, the least Vds minus Vdsat of every OTA, booster
and bias device at -0.8 V, 0 V and +0.8 V of differential output (at least
50 mV), probes devices by name, which extraction renames, so it is judged in
``signoff run signoff/sespa_leaves.toml`` on the leaf schematics with the
extracted wiring of the cells: 75.3 mV at tt, 52.4 mV at ss_cold (the least,
on the sources), 59.3 mV at ss_hot and ss_hot_rclow and 54.7 mV at ff_hot in
the run of ``make test`` on these sources. power_budget (the project's 2.9 mW
at tt) is unmet and stands in ``signoff/pending`` after three recorded
attempts (design notes, Stacked references against the output common
mode).

The stretch rows are settle_45ns, sampled_noise and sfdr. The sampled noise is
an estimate from ``.noise``, with no limit. The model's linearity over output
amplitude and input frequency is reported in the linearity report
(``make sfdr``).

Curves
------

Every curve is drawn by ``tools/plot_datasheet.py`` (``make datasheet``) from
the run folders of the same sign-off run.

.. image:: settling_model.png
   :alt: x4 settling, extracted core and model

x4 settling at tt: the distance of the differential output from its final
value after the settle row's step (-0.8 V held, +0.8 V sampled), on the
extracted core and on the model, both from the ``model`` bench. The limit of
0.8 mV is dashed and the 80 ns instant dotted. The slow tail of a few
microvolts from 60 ns on is the recovery of the core's bias lines, mostly the
sink line vnsnk, which the step kicks through the gate-drain capacitance of
the current sources (design notes, Slow tail after the large step); the model
follows it with a single slow pole.

.. image:: open_loop_gain.png
   :alt: open-loop gain against output level

Open-loop gain of the OTA at 100 Hz against the differential output level, at
the common mode that the CMFB sets, from the ``dcgain`` bench at each corner
(extracted). The dashed line is the 74 dB limit.

.. image:: loop_x1.png
   :alt: x1 loop gain and phase

Loop gain of the x1 range, broken at the core inputs with a Tian probe, from
the ``loop`` bench at each corner (extracted).

.. image:: staircase.png
   :alt: pixel staircase in both ranges

Output samples of the typical pixel staircase against gain times the sampled
input, in both ranges and with the 150 % overrange sample marked apart, from
the ``pixel`` bench at tt (extracted).

.. image:: model_spectrum.png
   :alt: model output spectrum

Output spectrum of the model in the x4 range, 1.6 Vpp differential, 101
cycles in 1024 samples at 5 MS/s (493 kHz), with the terms fitted at tt, from
the ``model`` bench.

Layout
------

Every block is drawn in Magic by a hand-written script of its own
(``layout/sespa_core.tcl``, ``sespa_bias.tcl``, ``sespa_gain.tcl`` and
``sespa_phases.tcl``) from the kit's device generators. DRC (KLayout and
Magic) is clean and LVS matches for each cell in the whole ``signoff run`` of
its own configuration (``signoff/sespa_core.toml``, ``sespa_bias.toml``,
``sespa_gain.toml``, ``sespa_phases.toml``) on the sources of this revision,
which also gives the areas and the wiring capacitance of the extracted cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Area
     - Wiring capacitance
   * - sespa_core
     - OTA, both boosters, CMFB with its capacitors
     - 34551 um²
     - 3628 fF
   * - sespa_bias
     - bias generator
     - 5259 um²
     - 847 fF
   * - sespa_gain
     - 20 capacitor units of 0.25 pF in a ring of dummies, with their switches
     - 17143 um²
     - 1619 fF
   * - sespa_phases
     - switch drivers: early, late and complementary phases, Cx gating
     - 3336 um²
     - 473 fF

The wiring between the cells is not drawn yet; the whole-amplifier benches
carry it as an estimate of 30 fF on each summing node.

.. image:: layout.png
   :alt: the four drawn cells

The four cells side by side at one scale, drawn by ``tools/plot_layout.py``
from the GDS that ``signoff extract`` writes for each.
