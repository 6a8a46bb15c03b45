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

The tables come from `signoff run` on both configurations, run whole on the
sources of this revision, and the CI run of the same sources in a fresh clone
gave the same figures in `spec/values.csv`. The amplifier's
rows are those of `signoff/sespa.toml` at the five locked corners (tt; ss at
1.71 V and -40 C; ss at 1.71 V and 85 C; ff at 1.89 V and 85 C; ss at 1.71 V
and 85 C with resistors and capacitors low), with 30 mismatch samples at tt for
the offset row. In that configuration the core (OTA, both boosters and CMFB) is
its extracted layout, with capacitance only, in every bench but two: the
booster rows and the project's headroom row run on the leaf schematics, because
the booster loops can only be broken inside the core, and carry the core's
extracted wiring between the nets of its own level. The bias generator, the
gain network and the switch phases are schematics with estimated wire loads,
which is why signoff calls every row "met on the schematic". The model rows
run the real-number model (`model/sespa_model.sv`, in Icarus), whose terms the
`model` bench fits at each corner from block runs on the extracted core; the
same bench runs the settle row's step on the extracted core for
model_agreement. The run ended in SIGNOFF PASS: every row is met at every
corner, and the four planted faults of the configuration are caught.

The settle row is the step after the reset in phi1, from a -0.8 V sample held
on the ADC load to a +0.8 V sample, timed from the 50 % point of phi2 at the
pin.

| Row | Limit | Worst | Unit | Where | View |
|---|---|---|---|---|---|
| settle, x4, 80 ns | at most 0.8 | 0.00076 | mV | ss_hot | extracted core |
| settle_45ns (stretch) | at most 0.8 | 0.255 | mV | ss_hot | extracted core |
| dc_gain, output within ±0.8 V at the CMFB's common mode | at least 74 | 83.7 | dB | ss_hot | extracted core |
| phase_margin_x1 | at least 55 | 84.7 | deg | ff_hot | extracted core |
| offset_sigma, x4, 30 samples | at most 2.5 | 1.93 | mV | tt | extracted core |
| noise, OTA input at 1 MHz | at most 10 | 9.40 | nV/rtHz | ss_hot_rclow | extracted core |
| sampled_noise (stretch, estimate from .noise) | no limit | 121.5 | uV | ss_hot_rclow | extracted core |
| power, tt, x4, 5 MS/s | at most 4.6 | 3.11 | mW | tt | extracted core |
| function, short staircase | at most 4 | 0.21 | mV | ff_hot | extracted core |
| function_typical, pixel staircase | at most 4 | 0.18 | mV | tt | extracted core |
| startup | at most 4 | 0.48 | mV | ss_hot_rclow | extracted core |
| cmfb_stability | at least 45 | 101.1 | deg | ss_cold | extracted core |
| booster_stability | at least 45 | 62.3 | deg | ss_cold | leaf schematics with extracted wiring |
| booster_above_bandwidth | at least 1 | 1.28 |  | ss_hot_rclow | leaf schematics with extracted wiring |
| booster_below_folding_pole | at least 1 | 7.1 |  | ss_cold | leaf schematics with extracted wiring |
| cm_error (project row) | within ±20 | -6.7 | mV | ss_cold | extracted core |
| headroom (project row) | at least 50 | 51.3 | mV | ff_hot | leaf schematics |
| phase_early (project row) | at least 0.5 | 0.776 | ns | ff_hot | schematic |
| phase_late (project row) | at least 1.0 | 1.823 | ns | ss_hot | schematic |
| settle_model, x4, 80 ns | at most 0.8 | 0.0060 | mV | ss_hot | model |
| model_agreement, x4, 80 ns | at most 0.3 | 0.0053 | mV | ss_hot | model against extracted core |
| sfdr (stretch), x4, 1.6 Vpp | at least 70 | 84.1 | dB | ss_hot_rclow | model |

The first two project rows come from the first-cut review, and the phase rows
hold the order of the switch phases (SESPA architecture, Switching and
capacitors): p1e falls before p1, and p1 before phi2 rises. cm_error is the output
common mode from vcm where phi2 falls, after ten periods that bring the CMFB to
its periodic steady state. headroom is the least Vds minus Vdsat of every
OTA, booster and bias device at -0.8 V, 0 V and +0.8 V of differential output,
at the common mode that the CMFB sets; `bench/headroom.sp` prints the whole
table. The sampled noise of one x4 sample splits into the kT/C of Cs, the
OTA's noise in the amplifying phase and the reset noise, each printed by
`noise`.

The planted faults are patches that signoff applies to a copy of the project,
each of which must make a passing row fail:

| Fault | Slip | Must fail |
|---|---|---|
| `booster_pair_length` | pcas booster pair at L = 5 um in its schematic | booster_above_bandwidth |
| `pcas_pair_on_fold` | pcas booster pair at W = 200 um, L = 5 um, loading the fold nodes | booster_below_folding_pole |
| `bias_mirror_length` | MN1 of the bias generator at L = 6 um, so every current copied from the source reference falls | settle_model |
| `p1e_from_late_phase` | p1e taken from the late phase in `sespa_phases` | phase_early |
| `input_dummy_drain` (core) | a dummy's drain drawn onto the input net | LVS |

The model's linearity over output amplitude and input frequency at tt and
ss_hot is in `doc/linearity.rst` (`make sfdr`, 14 min on 2 cores): at 1.6 Vpp
the SFDR is 95.9 dB at tt and 84.5 dB at ss_hot, and every input frequency
gives the same figure within 0.1 dB.

`signoff run signoff/sespa_core.toml` judges the drawn core and its bias
generator alone. It ended in SIGNOFF PASS, outside CI and in CI.

| Row or check | Limit | Worst | Where | View |
|---|---|---|---|---|
| DRC, KLayout and Magic | no error | none | both cells | layout |
| LVS | match | match | both cells | layout |
| dc_gain of the core alone, output at -0.8 V, 0 V and +0.8 V | at least 74 dB | 84.4 dB | ss_hot | extracted core and bias |
| layout fault `input_dummy_drain` | must fail LVS | caught | | layout |

Outside CI, `make crossings` runs each block's shortest bench at the
specification's crossings that the locked corners leave out and writes
`doc/crossings.rst`. At ff_hot_lowv (ff, 85 C, 1.71 V, passives low) every
locked row of the benches run there is met, but the PMOS cascodes keep only 19.1 mV of the project's
50 mV headroom (7.6 min on 2 cores). `make mismatch` runs settle, dcgain and
startup over 30 samples at tt and writes `doc/mismatch.rst`; its last run took
45 min on 3 cores, on these sources before the retrim of the vcasp diode MP1
(design notes). Every sample meets the settle and dc_gain limits (least
dc_gain 81.4 dB, extracted core), and the output common mode spreads from
-15.7 mV to +3.3 mV (sigma 4.2 mV), within the project's ±20 mV, since the tail
and sink references of the bias generator were widened to six units.
startup's error reaches 17.8 mV in one sample because it holds four times
that sample's input offset, which the offset row judges. What is not met
stands in `signoff/pending`, which CI prints: the headroom at the crossing,
which three recorded attempts did not bring within reach, and one tool row. `doc/design_review.rst` keeps the design review
with the test that covers each finding, and `doc/design_notes.rst` the
failures met on the way.

## Set-up

Two commands do all the set-up on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | builds the schematics' netlists and the layout, runs the typical pixel staircase and x4 step of the whole amplifier, then plots them in `doc/staircase.png` and `doc/settling.png` |
| `make test` | runs the project's own tests (`pytest`), extracts the drawn core for the wiring of the leaf-schematic benches, runs `signoff run` on every configuration in `signoff/`, and compares the datasheet's characteristics table with the one its own sign-off run gives |

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN
means that all that failed stands in `signoff/pending`.

CI runs `.ci/run`, which installs what it needs, builds the netlists from the
schematics and the layout, and calls `make test`. On the sources of this revision the whole CI run took
1025 s (17.1 min) of wall time on 8 cores in a fresh clone, and ended with SIGNOFF PASS
for both configurations. Outside CI, the whole run of `signoff/sespa.toml`
that made the results table and the datasheet took 16.6 min on 8 cores, two
of them shared with `make sfdr`, and that of `signoff/sespa_core.toml` 24 s.
The `model` bench takes about 3 minutes at a corner, and the planted fault of
the model rows runs it again at every corner. The held-phase benches take
their operating point from DC servos in one DC solution each, so `dcgain`
takes about a minute at a corner.

![typical pixel staircase](doc/staircase.png)

The staircase plot is drawn by `tools/plot_staircase.py` from the `pixel`
bench at tt, with the core extracted. The
output samples of both ranges lie on gain times the sampled input, and the
150 % overrange sample is marked apart.

![x4 settling at typical](doc/settling.png)

The settling plot is drawn by `tools/plot_settling.py` from the `settle` bench
at tt, with the core extracted: the
distance of the differential output from its final value after the
-0.8 V to +0.8 V step, against the 0.8 mV limit (dashed) and the 80 ns instant
(dotted). The slow tail below about 1 uV, from 60 ns on, is the pole-zero
doublet of the gain boosting.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is on the pending list) |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells, with the kit's symbols |
| SKY130 (sky130A under `$PDK_ROOT`) | devices and models |
| Python 3 with numpy, matplotlib and pytest | measurement, plots and tests (`requirements.txt`) |
| Magic, with the kit's sky130A technology | draws the core and the bias generator from `layout/sespa_core.tcl`; signoff also runs it, KLayout and netgen for DRC, LVS and extraction |
| Python with the KLayout module (`$PYTHON_EXE`) | the layout plot |
| Icarus Verilog 13 (`iverilog -g2012`, `vvp`) | runs the real-number model in the `model` bench and in `make sfdr` |

## Layout of the repository

| Path | Contents |
|---|---|
| `design/*.sch` | xschem schematics of the seven leaf cells, with the reason for each size beside the device |
| `spice/` | hand-written upper levels, `sespa_core` and `sespa` |
| `model/` | the real-number SystemVerilog model of the amplifier (`sespa_model.sv`) and its testbench, whose terms the `model` bench fits at each corner |
| `layout/` | the Magic script that draws `sespa_core` and `sespa_bias` |
| `bench/` | ngspice testbenches, one per figure source, their shared parts in `bench/parts/` (with `sespa_core_wires.spice`, generated from the extraction by `tools/core_wires.py`), and `crossings.toml`, the crossing corners of `make crossings` |
| `tools/` | the measurements of the benches, the command of the `model` bench and its fits, the wiring, sweep and linearity report tools, and the plot scripts |
| `tests/` | tests of the measurements, the assemblies and the switches and phases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review, design notes, the generated crossing, mismatch and linearity reports, and the plots |
| `signoff/` | the sign-off configurations (`sespa.toml` for the amplifier, `sespa_core.toml` for the drawn core), the locked limits and the pending list |

## Blocks

| Block | Function |
|---|---|
| `sespa_bias` | wide-swing cascode bias from the 20 uA input: cascoded references whose drains sit at the fold, sink and tail levels, the cascode gate levels vcasp and vcasn and the summing-node reset level vcmi from current-fed diodes |
| `sespa_ota` | NMOS-input folded cascode, 250 uA per input side, 600 uA PMOS sources, a fifth of each sink steered by the CMFB |
| `sespa_boost_ncas` | PMOS-input folded-cascode booster for the NMOS cascodes, with its own common-mode loop referenced to vcasn |
| `sespa_boost_pcas` | NMOS-input folded-cascode booster for the PMOS cascodes, with its own common-mode loop referenced to vcasp |
| `sespa_cmfb` | switched-capacitor CMFB, 0.1 pF sense and refresh capacitors per side |
| `sespa_gain` | Cs1 (5 units), Cx (3 units) and Cf (2 units) of 0.25 pF per side, transmission-gate switches |
| `sespa_phases` | early, late and complementary switch phases from phi1 and phi2, and Cx gating by gain4 |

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

The core (`sespa_core`: the OTA, both boosters and the CMFB) is drawn in
Magic by `layout/sespa_core.tcl` (`make layout`), which places the kit's
device generators and draws every wire. Each device's type, W, L and nf stand
in one table at the top of the script, and a finger longer than the row allows
is split into parallel fingers. The devices stand in rows, each row in its own
substrate or well ring, with its source and drain tracks (metal2) below the
devices and its gate tracks above them. Nets that join rows run on metal3
columns, which carry the port labels. The input pair is a common-centroid
array (ABBA) with a dummy at each end. The PMOS sources and the NMOS sinks fill
two rows each, common-centroid in both directions, with the CMFB-steered sinks
in the middle of the upper sink row, and the booster input pairs and sense pairs
are interleaved. The CMFB capacitors are MIM units in a channel between the two
CMFB rows, outside the columns and between the output cascodes, and reach their
columns through metal2 tracks.

The bias generator (`sespa_bias`) is drawn by the same script as a cell of its
own, in four rows: the PMOS source units, the PMOS cascodes with the vcasp
diode, the NMOS cascodes with the sink reference and the vcasn and vcmi diodes,
and the input mirror with the tail reference. The input device is
common-centroid between its two copies. Each source unit is a single finger
as wide as a finger of MSP. The source reference is one unit and stands
between its copies instead of being interdigitated, and the tail and sink
references take six units each.

`signoff run signoff/sespa_core.toml` checks the drawn core against
`spice/sespa_core.spice` with the netlists of its four leaves
(`build/netlist/sespa_core.spice`), which holds no wire estimate, and the bias
generator against its own netlist. The core's dc gain row simulates both cells
as extracted. The planted layout fault `tests/faults/input_dummy_drain.patch`
must fail its LVS.

| Figure | Value |
|---|---|
| DRC (KLayout and Magic) | no error |
| LVS | match |
| area of the core (`sespa_core.area_um2`) | 35461 um² |
| wiring capacitance of the core (`sespa_core.wiring_fF`) | 3433 fF, of which 2034 fF lie between vdd and vss |
| area of the bias generator (`sespa_bias.area_um2`) | 5329 um² |
| wiring capacitance of the bias generator (`sespa_bias.wiring_fF`) | 824 fF |

The figures are those of the `signoff run signoff/sespa_core.toml` of the
results table. Every ring spans the width of the widest row, the sinks at
L = 3 um, so the narrower rows leave empty space inside their rings, which
makes up much of the core's area.

![sespa_core layout](doc/layout.png)

The plot is drawn by `tools/plot_layout.py` (`make layout-plot`) from the GDS
that `signoff extract` writes, turned a quarter turn so that the top of the
core is on the left. From left to right: the rows of the pcas booster, the
input pair and tail, the two rows of PMOS sources and the PMOS cascodes, the
CMFB rows with the capacitors between them, the NMOS cascodes, the two rows of
sinks, and the rows of the ncas booster.
