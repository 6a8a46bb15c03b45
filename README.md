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

The block diagram is drawn by `tools/plot_block_diagram.py`.

## Results

The table is `spec/table.md` of `signoff run signoff/sespa.toml`, run whole on
this revision at the four corners (tt; ss at 1.71 V and -40 C; ss at 1.71 V and
85 C; ff at 1.89 V and 85 C), with 30 mismatch samples at tt for the offset row.
Every figure comes from the schematic: the core is not drawn yet, so no figure
is from an extracted layout, and the model rows have no model yet. The run
ended in SIGNOFF OPEN, with the planted fault caught.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| settle, x4, 80 ns | at most 0.8 | 0.0029 | mV | ff_hot | met on the schematic |
| settle_45ns (stretch) | at most 0.8 | 0.147 | mV | ss_hot | met on the schematic |
| dc_gain, output within ±0.8 V | at least 74 | 75.3 | dB | ss_hot | met on the schematic |
| phase_margin_x1 | at least 55 | 86.2 | deg | ff_hot | met on the schematic |
| offset_sigma, x4, 30 samples | at most 2.5 | 2.04 | mV | tt | met on the schematic |
| noise, OTA input at 1 MHz | at most 10 | 9.33 | nV/rtHz | ff_hot | met on the schematic |
| sampled_noise (stretch, estimate from .noise) | no limit | 145.6 | uV | ff_hot | measured on the schematic |
| power, tt, x4, 5 MS/s | at most 4.6 | 2.35 | mW | tt | met on the schematic |
| function, short staircase | at most 4 | 0.36 | mV | ff_hot | met on the schematic |
| function_typical, pixel staircase | at most 4 | 0.25 | mV | tt | met on the schematic |
| startup | at most 4 | 0.33 | mV | ff_hot | met on the schematic |
| cmfb_stability | at least 45 | 101.5 | deg | ss_cold | met on the schematic |
| booster_stability | at least 45 | 62.1 | deg | ss_cold | met on the schematic |
| booster_above_bandwidth | at least 1 | 1.66 |  | ff_hot | met on the schematic |
| booster_below_folding_pole | at least 1 | 7.67 |  | ss_cold | met on the schematic |
| settle_model | at most 0.8 |  | mV |  | not measured, no model yet |
| model_agreement | at most 0.3 |  | mV |  | not measured, no model yet |
| sfdr (stretch) | at least 70 |  | dB |  | not measured, no model yet |

What is not built or not met stands in `signoff/pending`, which CI prints: the
benches of the amplifier on the extracted core, the bench of the core's own dc
gain, the real-number model and its two rows, the datasheet, two of the four
planted faults (the two in place fail booster_above_bandwidth and the core's
LVS), the fault asked for by design review R6, and the runs at the
specification's crossings. `doc/design_review.rst` keeps
the design review with the test that covers each finding, and
`doc/design_notes.rst` the failures met on the way.

## Set-up

Two commands do all the set-up on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | builds the schematics' netlists and runs the typical pixel staircase and x4 step of the whole amplifier, then plots them in `doc/staircase.png` and `doc/settling.png` |
| `make test` | runs the project's own tests (`pytest`) and then `signoff run` on every configuration in `signoff/` |

CI runs `.ci/run`, which installs what it needs, regenerates the schematics and
checks that they match their sources, builds the netlists and calls
`make test`. The whole CI run takes about 5 minutes of wall time on 8 cores.
Its longest bench is `dcgain`, which took from 75 s at tt to 197 s at ss_hot in
the run of the results table.

![typical pixel staircase](doc/staircase.png)

The staircase plot is drawn by `tools/plot_staircase.py` from the `pixel`
bench at tt on the schematic. The
output samples of both ranges lie on gain times the sampled input, and the
150 % overrange sample is marked apart.

![x4 settling at typical](doc/settling.png)

The settling plot is drawn by `tools/plot_settling.py` from the `settle` bench
at tt on the schematic: the
distance of the differential output from its final value after the
-0.8 V to +0.8 V step, against the 0.8 mV limit (dashed) and the 80 ns instant
(dotted). The slow tail below about 3 uV, from 55 ns on, is the pole-zero
doublet of the gain boosting.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is on the pending list) |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells, with the kit's symbols |
| SKY130 (sky130A under `$PDK_ROOT`) | devices and models |
| Python 3 with numpy, matplotlib and pytest | measurement, plots and tests (`requirements.txt`) |
| Magic, with the kit's sky130A technology | draws the core from `layout/sespa_core.tcl` |
| Python with the KLayout module (`$PYTHON_EXE`) | the layout plot |

## Layout of the repository

| Path | Contents |
|---|---|
| `design/src/*.cir` | hand-written device lists of the seven leaf cells, with the reason for each size |
| `design/*.sch` | xschem schematics generated from them by `design/schgen.py` |
| `spice/` | hand-written upper levels, `sespa_core` and `sespa` |
| `layout/` | the Magic script that draws `sespa_core` and `sespa_bias` |
| `bench/` | ngspice testbenches, one per figure source, and their shared parts in `bench/parts/` |
| `tools/` | the waveform measurement used by the transient benches, and the plot scripts |
| `tests/` | tests of the measurement and of the switches and phases, with their decks in `tests/cases/` |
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
common-centroid between its two copies. Each source unit keeps the single finger of the schematic, as wide as a
finger of MSP, so the source reference stands between its copies instead of
being interdigitated.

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
| area (`sespa_core.area_um2`) | 18041 um² |
| wiring capacitance (`sespa_core.wiring_fF`) | 2289 fF, of which 1034 fF lie between vdd and vss |
| area of the bias generator (`sespa_bias.area_um2`) | 2438 um² |

![sespa_core layout](doc/layout.png)

The plot is drawn by `tools/plot_layout.py` (`make layout-plot`) from the GDS
that `signoff extract` writes, turned a quarter turn so that the top of the
core is on the left. From left to right: the rows of the pcas booster, the
input pair and tail, the two rows of PMOS sources and the PMOS cascodes, the
CMFB rows with the capacitors between them, the NMOS cascodes, the two rows of
sinks, and the rows of the ncas booster.
