# SESPA

SESPA is a switched-capacitor programmable-gain amplifier for the shared readout
path of an image sensor, in SKY130. It samples the differential pixel signal
from the column multiplexer with bottom-plate sampling on MIM capacitors and
drives the chip's ADC at 5 MS/s, with gains of 1 and 4 chosen by a static pin.
The amplifier is a fully differential, NMOS-input folded-cascode OTA whose
cascodes are regulated by two differential boosters (gain boosting), with a
switched-capacitor CMFB. The main figure is settling to 0.05 % of full scale
(0.8 mV) within 80 ns in the x4 range.

![SESPA block diagram](doc/block_diagram.png)

The block diagram is drawn by `tools/plot_block_diagram.py`. The datasheet,
`doc/datasheet.rst`, gives the pins, the operating conditions, the electrical
characteristics over the five corners, the area and the main curves.

## Results

Six sign-off configurations judge SESPA, each run whole by `make test` and by
CI:

| Configuration | What it judges | View |
|---|---|---|
| `signoff/sespa.toml` | the whole amplifier: every row of the specification and the project's own rows at the five locked corners, and four planted faults | every cell extracted (core, bias generator, gain network, switch drivers), with the wiring between the cells as an estimate (`bench/parts/sespa_top_wires.spice`); the booster rows on the leaf schematics with the core's extracted wiring; the model rows on the real-number model |
| `signoff/sespa_leaves.toml` | the project's headroom row, whose bench probes devices by name, which extraction renames | the leaf schematics with the extracted wiring of the cells |
| `signoff/sespa_core.toml` | the drawn core (OTA, both boosters, CMFB) with the bias generator: DRC, LVS, the core's dc gain, a planted layout fault | extracted |
| `signoff/sespa_bias.toml` | the bias generator: DRC, LVS, its output currents, a planted fault in schematic and layout | extracted |
| `signoff/sespa_gain.toml` | the gain network: DRC, LVS, its summing-node capacitance, a planted layout fault | extracted |
| `signoff/sespa_phases.toml` | the switch drivers: DRC, LVS, the phase order, a planted fault in schematic and layout | extracted, with the gain network's schematic as load |

The whole `signoff run signoff/sespa.toml` of the results table, on these
sources outside CI, met every locked row of the specification at the five
corners on the extracted cells; no cell is simulated from its SPICE netlist.
Its spec check failed on three rows of the project's own, all on the pending
list: power_budget (out of reach after three recorded attempts) and
model_agreement_30ns and _45ns (two attempts so far). Of its four planted faults, booster_pair_length (booster_above_bandwidth
0.63 to 0.78), pcas_pair_on_fold (booster_below_folding_pole 0.45 to 0.53)
and p1e_from_late_phase (phase_early 0.20 to 0.30 ns) were caught at every
corner in that run. bias_mirror_length was not caught there: under the
slip the model bench's fit stops on a small step that no longer settles as
one pole, so settle_model gives no value instead of failing (it is caught by
bias_currents in `signoff/sespa_bias.toml`), and it stands in
`signoff/pending`. The run ended in SIGNOFF FAIL for that reason and the
three unmet project rows; it took 114 min on 8 cores.
The
configurations `sespa_leaves`, `sespa_core`, `sespa_bias`, `sespa_gain` and
`sespa_phases` ended in SIGNOFF PASS in `make test` on these sources, each
planted fault caught.

The settle row is the step after the reset in phi1, from a -0.8 V sample held
on the ADC load to a +0.8 V sample, timed from the 50 % point of phi2 at the
pin. The table below is the whole run of `signoff/sespa.toml`, whose figures
signoff writes to `build/signoff/sespa/spec/values.csv` (and
`build/signoff/sespa_leaves/spec/values.csv` for headroom); Worst is the value
nearest the limit over the five corners, the offset rows over 30 fixed-seed
mismatch samples at tt.

| Row | Limit | Worst | Unit | Where | View |
|---|---|---|---|---|---|
| settle | at most 0.8 | 0.0091 | mV | ss_hot_rclow | extracted cells |
| settle_45ns (stretch) | at most 0.8 | 0.32 | mV | ss_hot | extracted cells |
| dc_gain | at least 74 | 87.0 | dB | ss_hot | extracted cells |
| phase_margin_x1 | at least 55 | 85.4 | deg | ff_hot | extracted cells |
| offset_sigma | at most 2.5 | 1.51 | mV | tt, sigma of 30 samples | extracted cells |
| noise | at most 10 | 8.61 | nV/rtHz | ss_hot_rclow | extracted cells |
| sampled_noise (stretch) | no limit | 117.9 | uV | ss_hot_rclow | extracted cells |
| power | at most 4.6 | 3.23 | mW | tt | extracted cells |
| function | at most 4 | 0.27 | mV | ss_hot_rclow | extracted cells |
| function_typical | at most 4 | 0.28 | mV | tt | extracted cells |
| startup | at most 4 | 0.45 | mV | ss_hot_rclow | extracted cells |
| cmfb_stability | at least 45 | 99.2 | deg | ss_cold | extracted cells |
| booster_stability | at least 45 | 53.3 | deg | tt | leaf schematics with extracted wiring |
| booster_above_bandwidth | at least 1 | 1.86 |  | ff_hot | leaf schematics with extracted wiring |
| booster_below_folding_pole | at least 1 | 3.9 |  | ss_cold | leaf schematics with extracted wiring |
| settle_model | at most 0.8 | 0.0017 | mV | ff_hot | model |
| model_agreement | at most 0.3 | 0.0076 | mV | ss_hot_rclow | model against extracted cells |
| sfdr (stretch) | at least 70 | 87.3 | dB | ss_hot_rclow | model |
| cm_error (project row) | within ±20 | -16.4 | mV | ss_cold | extracted cells |
| noise_margin (project row) | at most 8.8 | 8.61 | nV/rtHz | ss_hot_rclow | extracted cells |
| offset_margin (project row) | at most 1.75 | 1.51 | mV | tt, sigma of 30 samples | extracted cells |
| booster_margin (project row) | at least 1.5 | 1.86 |  | ff_hot | leaf schematics with extracted wiring |
| power_budget (project row) | at most 2.9 | 3.23 (unmet) | mW | tt | extracted cells |
| model_agreement_30ns (project row) | at most 25 | 56.4 (unmet) | % | ss_cold | model against extracted cells |
| model_agreement_45ns (project row) | at most 25 | 75.4 (unmet) | % | ss_hot_rclow | model against extracted cells |
| phase_early (project row) | at least 0.5 | 0.98 | ns | ff_hot | extracted cells |
| phase_late (project row) | at least 1 | 1.37 | ns | ss_hot | extracted cells |
| headroom (project row) | at least 50 | 52.4 | mV | ss_cold | leaf schematics with extracted wiring |

The project's own rows: cm_error (design review R14) is the output common mode
from vcm where phi2 falls, after ten periods that bring the CMFB to its
periodic steady state. headroom is the least Vds minus Vdsat of every OTA,
booster and bias device at -0.8 V, 0 V and +0.8 V of differential output, at
the common mode that the CMFB sets; `bench/headroom.sp` prints the whole
table. The phase rows hold the order of the switch phases (SESPA
architecture, Switching and capacitors): p1e falls before p1, and p1 before
phi2 rises. noise_margin, offset_margin, booster_margin and power_budget hold
the margins that the review of the signed-off design asked for (R23, R25 to
R27), and model_agreement_30ns and _45ns compare model and transistors where
the large step is still settling (R22). power_budget is unmet: three recorded
attempts to run the bias generator's tail and sink legs at 20 uA each broke
the headroom row (design notes, Stacked references against the output common
mode), so it stands in `signoff/pending` with its figure and its three
records. The sampled noise of one x4 sample splits into the kT/C of Cs, the
OTA's noise in the amplifying phase and the reset noise, each printed by
`noise`, which also prints the six devices with the largest share of the
noise at 1 MHz, the fingers of one drawn device taken together.

The planted faults are patches that signoff applies to a copy of the project,
each of which must make a passing row fail:

| Fault | Configuration | Slip | Must fail |
|---|---|---|---|
| `booster_pair_length` | sespa | pcas booster pair at L = 5 um in its schematic | booster_above_bandwidth |
| `pcas_pair_on_fold` | sespa | pcas booster pair at W = 200 um, L = 5 um, loading the fold nodes | booster_below_folding_pole |
| `bias_mirror_length` | sespa, sespa_bias | MN1 of the bias generator at L = 6 um in schematic and layout script, so every current copied from the source reference falls | settle_model; bias_currents |
| `p1e_from_late_phase` | sespa, sespa_phases | p1e taken from the late phase in schematic and layout script | phase_early |
| `input_dummy_drain` | sespa_core | a dummy's drain drawn onto the input net | LVS |
| `dummy_on_summing_node` | sespa_gain | a dummy unit's top plate drawn onto a summing node | LVS |

Outside CI, `make crossings` runs each block's shortest bench at the
specification's crossings that the locked corners leave out, and at sf and fs
at 85 C and -40 C with 1.71 V for the common-mode balance, and writes
`doc/crossings.rst` (the report of these sources, every cell extracted; it
took 178 min with five workers, beside the other runs of this revision).
Every locked row of the benches run there is met where the bench gave a
figure, and cm_error stays within ±20 mV at every crossing (-19.3 mV at
sf_cold the nearest). dcgain gave no figure at sf_hot and fs_hot: its DC
solution fell back on gmin stepping and ngspice ran past the 30-minute
time-out, which the report keeps as a miss and `signoff/pending` lists. The headroom row now holds at the
three crossings of the locked ranges (52.1 mV at ff_hot_lowv, where the last
revision left 19.1 mV), but not at the skewed ones: 16.8 mV at fs_hot on the
vcasp diode MP1, 47.1 mV at sf_cold and 48.0 mV at sf_hot, which stand in
`signoff/pending`.

`make mismatch` (settle, dcgain and startup over 30 samples at tt) and `make
sfdr` (the model's linearity) were not rerun for this revision:
`doc/mismatch.rst` and `doc/linearity.rst` are the reports of the revision
before the wider input pair and the drawn gain network and drivers, made with
the core alone extracted. The offset rows of this revision come from the 30
samples of the sign-off run.

What is not met stands in `signoff/pending`, which CI prints: power_budget,
out of reach after three recorded attempts; model_agreement_30ns and _45ns;
the bias_mirror_length fault in the whole run; the headroom and the dcgain
figure at the skewed crossings; the CI wall time; and one tool row. `doc/design_review.rst` keeps the design review
with the test that covers each finding, and `doc/design_notes.rst` the
failures met on the way.

## Set-up

Two commands do all the set-up on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | builds the schematics' netlists and the layout, runs the typical pixel staircase and x4 step of the whole amplifier, then plots them in `doc/staircase.png` and `doc/settling.png` |
| `make test` | runs the project's own tests (`pytest`), extracts the drawn cells for the wiring of the leaf-schematic benches, runs `signoff run` on every configuration in `signoff/`, and compares the datasheet's characteristics table with the one its own sign-off run gives |

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN
means that all that failed stands in `signoff/pending`.

CI runs `.ci/run`, which installs what it needs, builds the netlists from the
schematics and the layout, and calls `make test`. On a clean clone of
d678d2b with 8 cores and an empty HOME, `.ci/run` took 5599 s and exited 0,
more than the 30 minutes it aims at, so its wall time stands in
`signoff/pending`. Most of it is `signoff/sespa.toml` with every cell
extracted, whose spec check took 2576 s and its faults 2664 s. The other five
configurations take under two minutes each. The
`model` bench takes 8 to 20 minutes at a corner with every cell extracted,
and the planted fault of the model rows runs it again at every corner; the
`boost` bench about 15 minutes at a corner.

![typical pixel staircase](doc/staircase.png)

The staircase plot is drawn by `tools/plot_staircase.py` from the `pixel`
bench at tt, with every cell extracted. The
output samples of both ranges lie on gain times the sampled input, and the
150 % overrange sample is marked apart.

![x4 settling at typical](doc/settling.png)

The settling plot is drawn by `tools/plot_settling.py` from the `settle` bench
at tt, with every cell extracted: the
distance of the differential output from its final value after the
-0.8 V to +0.8 V step, against the 0.8 mV limit (dashed) and the 80 ns instant
(dotted). The slow tail of a few microvolts from 60 ns on is the recovery of
the core's bias lines, mostly the sink line vnsnk, which the step kicks
(design notes, Slow tail after the large step).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is on the pending list) |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells, with the kit's symbols |
| SKY130 (sky130A under `$PDK_ROOT`) | devices and models |
| Python 3 with numpy, matplotlib and pytest | measurement, plots and tests (`requirements.txt`) |
| Magic, with the kit's sky130A technology | draws the four cells from their scripts in `layout/`; signoff also runs it, KLayout and netgen for DRC, LVS and extraction |
| Python with the KLayout module (`$PYTHON_EXE`) | the layout plot |
| Icarus Verilog 13 (`iverilog -g2012`, `vvp`) | runs the real-number model in the `model` bench and in `make sfdr` |

## Layout of the repository

| Path | Contents |
|---|---|
| `design/*.sch` | xschem schematics of the seven leaf cells, with the reason for each size beside the device |
| `spice/` | hand-written upper levels, `sespa_core` and `sespa` |
| `model/` | the real-number SystemVerilog model of the amplifier (`sespa_model.sv`) and its testbench, whose terms the `model` bench fits at each corner |
| `layout/` | one hand-written Magic script for each drawn cell (`sespa_core.tcl`, `sespa_bias.tcl`, `sespa_gain.tcl`, `sespa_phases.tcl`) and the row-drawing procedures they share (`sespa_draw.tcl`) |
| `bench/` | ngspice testbenches, one per figure source; their shared parts in `bench/parts/`, with `sespa_top_wires.spice` (the estimated wiring between the cells) and `sespa_core_wires.spice` (generated from the extraction by `tools/core_wires.py`); `crossing_corners.toml`, the crossing corners of `make crossings`, and the two configurations that run at them |
| `tools/` | the measurements of the benches, the command of the `model` bench and its fits, the wiring, sweep and linearity report tools, and the plot scripts |
| `tests/` | tests of the measurements, the assemblies and the switches and phases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, the generated crossing, mismatch and linearity reports, the plots, and in `doc/attempts/` the records of the three attempts at the power budget |
| `signoff/` | the sign-off configurations (`sespa.toml` for the amplifier, `sespa_leaves.toml` for the device-level rows, one for each drawn cell), the locked limits and the pending list |

## Blocks

| Block | Function |
|---|---|
| `sespa_bias` | wide-swing cascode bias from the 20 uA input: cascoded references whose drains sit at the fold, sink and tail levels, the cascode gate levels vcasp and vcasn and the summing-node reset level vcmi from current-fed diodes |
| `sespa_ota` | NMOS-input folded cascode, 250 uA per input side in two 80 um devices, 600 uA PMOS sources, a fifth of each sink steered by the CMFB |
| `sespa_boost_ncas` | PMOS-input folded-cascode booster for the NMOS cascodes, with its own common-mode loop referenced to vcasn |
| `sespa_boost_pcas` | NMOS-input folded-cascode booster for the PMOS cascodes, with its own common-mode loop referenced to vcasp |
| `sespa_cmfb` | switched-capacitor CMFB, 0.1 pF sense and refresh capacitors per side |
| `sespa_gain` | Cs1 (5 units), Cx (3 units) and Cf (2 units) of 0.25 pF per side in one mirrored array with a ring of dummy units, transmission-gate switches |
| `sespa_phases` | the switch drivers: early, late and complementary switch phases from phi1 and phi2, and Cx gating by gain4 |

Top-level ports of `sespa`:

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential pixel signal, each 0.3 V to 1.1 V |
| voutp, voutn | out | differential output around vcm, full scale -0.8 V to +0.8 V |
| vcm | in | output common-mode reference from the ADC, 0.85 V |
| phi1, phi2 | in | non-overlapping clocks, 5 MHz |
| gain4 | in | range select, high for x4, changed only in the first half of phi1 |
| ibias | in | 20 uA bias current into the pin |
| vdd, vss | supply | 1.71 V to 1.89 V, -40 C to 85 C |

## Layout

Every block is drawn in Magic by a short hand-written script of its own
(`make layout`), which places the kit's device generators and draws every
wire; the four scripts share the row-drawing procedures of
`layout/sespa_draw.tcl`. Each device's type, W, L and nf stand in one table at
the top of its script, and a finger longer than the row allows is split into
parallel fingers. Devices stand in rows, each row in its own substrate or well
ring, with its source and drain tracks (metal2) below the devices and its gate
tracks above them; nets that join rows run on metal3 columns, and every port
is a labelled pin shape on metal.

- `sespa_core` (`layout/sespa_core.tcl`): the OTA, both boosters and the
  CMFB. The input pair is a common-centroid array (ABBA) with a dummy at each
  end; the PMOS sources and the NMOS sinks fill two rows each,
  common-centroid in both directions, with the CMFB-steered sinks in the
  middle of the upper sink row; the booster input and sense pairs are
  interleaved; the CMFB capacitors are MIM units in a channel between the two
  CMFB rows.
- `sespa_bias` (`layout/sespa_bias.tcl`): four rows, the PMOS source units,
  the PMOS cascodes with the vcasp diode, the NMOS cascodes with the sink
  reference and the vcasn and vcmi diodes, and the input mirror with the tail
  reference. The input device is common-centroid between its two copies; the
  source reference is one unit between its copies, and the tail and sink
  references take six units each.
- `sespa_gain` (`layout/sespa_gain.tcl`): the 20 unit capacitors of both
  sides in one 4-by-5 array inside a ring of dummy units, drawn as its left
  half and the mirror of it with the sides exchanged, so that Cs1, Cx and Cf
  of each side share their centroid with the other side's. The top plates
  reach the summing-node columns in a centre channel; the transmission gates
  stand in mirrored rows below the bottom plates they switch, with the
  summing-node resets innermost; the three Cx units of each side are wired
  apart.
- `sespa_phases` (`layout/sespa_phases.tcl`): the delay chain and the light
  stages as stacked inverters, the NAND gates and the output drivers in pairs
  of rows, p over n, each phase beside its complement, the drivers at the
  right-hand edge by their output columns.

Each cell has its own configuration, which checks it against its schematic
(the core against `spice/sespa_core.spice` with the netlists of its four
leaves) with DRC (KLayout and Magic) and LVS, judges one row on the extracted
cell, and holds a planted fault. In `signoff/sespa.toml` every cell carries
its layout key, so every whole-amplifier bench simulates the four extracted
cells; the wiring between the cells stays an estimate until the macro is
drawn.

| Cell | Area | Wiring capacitance | Row of its configuration | Worst |
|---|---|---|---|---|
| `sespa_core` | 34551 um² | 3628 fF | dc_gain (core alone) at least 74 dB | 87.0 dB, ss_hot |
| `sespa_bias` | 5259 um² | 847 fF | bias_currents at most 5 % | 1.16 %, ss_cold |
| `sespa_gain` | 17143 um² | 1619 fF | sum_cap at most 100 fF | 70.1 fF, ss_hot |
| `sespa_phases` | 3336 um² | 473 fF | phase_early at least 0.5 ns, phase_late at least 1.0 ns | 0.953 ns, ff_hot; 1.410 ns, ss_hot |

Area and wiring capacitance (`CELL.area_um2`, `CELL.wiring_fF`) are the
figures of each cell's own whole `signoff run` in `make test` on these
sources, on the extracted layout; the core's configuration reports the core
and the bias generator. Every ring of the core spans the width of its widest row, which
leaves empty space inside the narrower rows' rings (design review R28, not
built in this revision).

![every drawn cell](doc/layout.png)

The plot is drawn by `tools/plot_layout.py` (`make layout-plot`) from the GDS
that `signoff extract` writes for each cell, all four side by side at one
scale.
