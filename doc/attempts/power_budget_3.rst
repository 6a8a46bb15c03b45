power_budget, attempt 3: stacks of two devices
==============================================

Change: each stack of attempt 2 as two devices in series, each about two
units wide (MT1 6.75/1, MK2 25.9/3, MP4 and MP6 50/1), which lowers the
source of the upper device and with it the body effect, on four units of
area instead of six. Tried on a scratch netlist of ``sespa_bias`` in
``build/netlist``, not drawn.

Runs: ``signoff sim signoff/sespa_bias.toml bias --corner C --schematic`` and
``signoff sim signoff/sespa_leaves.toml headroom --corner C`` at tt, ss_hot,
ff_hot and ss_cold.

Result: the tail current moved from -2.8 % (ss_cold) to +1.0 % (ss_hot) and
the sink current from -2.9 % to +2.5 %, a swing about a third smaller than
with three devices. The headroom row read 75.9 mV at tt, 55.2 mV at ss_hot,
53.6 mV at ff_hot and 44.7 mV at ss_cold (the sources MSN at -0.8 V), so the
cold corner still misses 50 mV, with less matching area than the six
parallel units. Not taken; the legs stay at 120 uA in six parallel units and
the row stands in ``signoff/pending`` at 3.23 mW.
