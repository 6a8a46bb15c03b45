power_budget, attempt 2: stacked references, widths trimmed
===========================================================

Change: attempt 1 with each stack's devices widened for the body effect:
MT1 10.6/1, MK2 41.3/3 (both about 3.3 units), MP4 and MP6 78.75/1 (3.15
units). DRC and LVS of ``sespa_bias`` passed, its area 5692 um2.

Runs: ``signoff sim signoff/sespa_bias.toml bias --corner C --schematic`` at
tt, ss_hot, ff_hot and ss_cold; ``signoff run signoff/sespa_bias.toml``
(extracted); ``signoff sim signoff/sespa.toml power --corner tt`` (every leaf
extracted); ``signoff sim signoff/sespa_leaves.toml headroom --corner C`` at
the five corners (leaf schematics with the extracted wiring).

Result: bias_currents within 3.8 % at every corner (SIGNOFF PASS of the bias
configuration), power 2.867 mW at tt, met. But the headroom row fell to
45.5 mV at ss_cold (the sources MSN at -0.8 V), 45.8 mV at ss_hot and
ss_hot_rclow and 41.5 mV at ff_hot (the NMOS cascodes MNN at +0.8 V),
against 52.4, 59.3 and 54.7 mV with the legs at 120 uA. The tail and sink
currents still move by about 3.5 % over temperature in the same direction,
and the CMFB takes the difference out of its steered share of the sinks:
at ss_hot MFN carried 61 uA where 79 uA are meant, and the output common
mode moved with it. Not taken, because the headroom row had been met.
