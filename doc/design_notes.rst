Design notes
============

Each note records a design failure met while the first circuits were brought
up, with its cause and the fix. Its figures come from the schematic, in the
ngspice runs at the corner named in the note that met the failure. Those runs
were made while designing and are not kept, and the sign-off figures are in
the README.

Bias headroom resistors too short
---------------------------------

The first operating point at tt put the OTA tail at a Vds of 0.15 V and the
sinks at 0.14 V, both below Vdsat, and the DC gain read 73 dB. The
res_high_po_0p35 resistors under the replicas in ``sespa_bias`` were 10 um
long and dropped about 0.15 V instead of 0.3 V. They were lengthened to 20 um
(24 um under the NMOS cascode replica), which put the tail at 0.24 V and the
sink nodes at 0.21 V to 0.31 V over the corners, and the gain at mid-scale
above 83 dB.

Steered sinks too large for the CMFB capacitors
-----------------------------------------------

In the first whole-amplifier transient the output common mode sat at 0.53 V
to 0.58 V in the amplifying phase, although the differential output was
right. The CMFB-steered sinks were W = 40 um, L = 2 um per side, about
0.9 pF of gate on the CMFB control node against 0.2 pF of sense capacitors.
The capacitive division cut the common-mode loop gain and let each refresh
correct only about a tenth of the error. The steered share was cut to
W = 20 um per side and the fixed share raised to W = 100 um.

Sink replica ratio
------------------

With the bias replicas at other drain voltages than the devices they mirror,
the sinks took more current than the sources leave after the tail, and the
CMFB control clamped at 0 V in a DC run with a common-mode servo. The sink
replica in ``sespa_bias`` (M5) was widened from 4 um to 5 um, which puts the
CMFB control within 15 mV of vnsnk at tt. Over the corners the control ends
50 mV below to 63 mV above vnsnk, and since the switched-capacitor CMFB
references vnsnk, that is also the output common-mode error. It uses most of
the 80 mV stack margin at the corners. Cascoded replicas would remove it.

Secant search left the linear range
-----------------------------------

The first operating-point search of the CMFB level was a plain secant. The
common-mode gain is in the thousands, so its second step landed far outside
the few millivolts where the output is not clipped, and the search divided by
zero. The searches now use the Illinois variant of regula falsi, which keeps
the root bracketed and converges in under 20 steps.

Leakage beats the 100 GOhm bias resistors at 85 C
-------------------------------------------------

At ss_hot and ff_hot the CMFB search found no root, and ``dcgain`` read
65 dB at the end levels. The leakage of the off switches at 85 C is far
stronger than the 100 GOhm bias resistors, so the summing nodes settled near
0.61 V instead of the 0.91 V reset level and the tail went into triode, and the
CMFB source could not move its node. The searches now set the DC level of the
series probes at the OTA inputs and at the sink gates, which puts the OTA
inputs at the reset level whatever the leakage does. The resistors stay for
the nodes' own levels.

Fixed search passes left errors at the end levels
-------------------------------------------------

With one differential search, one common-mode search and a second
differential search per level, ``dcgain`` ended the -0.8 V level with 2.1 mV of
common-mode error at tt, because the last differential step moved the common
mode again. Near the end levels each search moves the other's target by tens
of millivolts, and an alternation converges by about a factor of four a pass,
so four passes were still not enough at -0.7 V at ss_hot. The two searches now
alternate up to eight times, until both the output level and the common mode
hold within 1 mV, and the level file that the figure is read from is refused
when either does not or a level is missing.

Start search of the transients railed with mismatch
---------------------------------------------------

The first search of the CMFB level that the transients start from held the
clocks in the amplifying phase and fixed the summing nodes together. With
mismatch the OTA offset then drove the outputs to a rail, and 14 of the 30
samples of ``offset`` found no root and started from the edge of the bracket
(1.3 V). The search now reads the operating point at t = 0, in phi1, where the
output-reset switches hold the outputs at vcm and the summing nodes sit at
vcmi. The common-mode current of the OTA shows there as the drop across the
reset switches, and the level at which it vanishes is the one at which the
output common mode equals vcm in the amplifying phase. A transient whose search
fails no longer runs, so the bench gives no figure.

Comparison operators in ngspice control scripts
-----------------------------------------------

In a ``let`` inside a ``.control`` block, ``>`` was taken as an output
redirection, and an end-level test printed at every level. The control
scripts use ``gt`` and ``lt`` throughout.

Pixel staircase time step
-------------------------

The pixel run at tt stopped with "timestep too small" at a phi2 falling edge
(3.9965 us), in x1 with a large negative sample. The maximum time step of
that deck was lowered from 0.2 ns to 0.1 ns, which runs through. The max() that
first joined the two phi2 pulses of the clock part was replaced by a product
form without a corner. That alone did not cure the stop, but the product
form is kept.

Booster common-mode loop behind the gate probe
----------------------------------------------

The probe at the cascode gates at first did not break the common-mode loop of
either booster, because each booster sensed its own outputs inside the cell,
upstream of the probe. In common mode the probe saw only the path through the
main cascodes, whose loop gain stayed below 0 dB. Each booster now takes its
common-mode sense from two ports that ``sespa_core`` ties to the booster
outputs, so the probe breaks the booster's own loop and the cascode path
together.

Measured this way, the common-mode loop of ``sespa_boost_ncas`` had 46 deg of
margin at tt and ff_hot, against a 45 deg limit, with a crossover near 88 MHz.
The second pole sat on the gates of its PMOS loads (L = 1 um). The loads and
the two diodes of the sense were shortened to L = 0.5 um at the same W/L, which
moves that pole up and lowers the loop gain, and the margin rose to 65 deg to
71 deg over the corners. The booster's differential gain fell from 51 dB to
45 dB, still above the 30 dB that the architecture asks of it.

Cascodes in triode at the output extremes
-----------------------------------------

At the -0.8 V and +0.8 V levels at ss_hot, ``dcgain`` prints Vds minus Vdsat
of -0.04 V on the NMOS cascode and -0.08 V on the PMOS cascode of the side that
swings toward its rail. The boosters hold the incremental gain there at
75.3 dB, 1.3 dB above the limit, against 90 dB at mid-scale. This is the
tightest row of the first cut. Lower cascode Vdsat or a smaller common-mode
error of the bias replicas would widen it.

Wide-swing bias and the five-corner headroom
--------------------------------------------

The resistor replicas of the first cut were replaced by a wide-swing cascode
bias generator in ``sespa_bias``. Every reference is cascoded so that its
drain sits at the level of the devices it mirrors: the source reference at the
fold level (vcasp plus the Vsg of a cascode replica), the sink reference at
the sink-node level (vcasn minus the Vgs of a cascode replica) and the tail
reference at the tail level (vcmi minus the Vgs of an input-pair replica).
The three gate levels vcasp, vcasn and vcmi come from current-fed lvt diodes
at several times the density of the devices they set. The input branch is
self-cascoded on the ibias pin, and every other branch is fed from it, so no
level depends on a level further down the chain and the generator has no
zero-current state.

With the levels set, the headroom at 1.71 V decided the widths. At ss_hot the
output sits within 0.46 V of either rail, and the source or sink and its
cascode need 50 mV above Vdsat each. The sources went to W = 500 um (Vdsat
0.20 V at ss_hot), the PMOS cascodes to 480 um, the NMOS cascodes to 300 um and
the sinks to W/L = 80 in all, which keeps the gm of the sources and sinks at
1.45 and 0.91 times that of the input pair at tt. The single diode cannot
follow the Vdsat of the standard PMOS sources exactly, and the source margin
ends 30 mV larger at ss_hot than at ss_cold. The diode widths were trimmed
over the five corners so that the PMOS cascode at ss_hot and the sources at
ss_cold share what is left. At the output common mode of the clocked
amplifier, the least margin of any OTA, booster or bias device is 51 mV (the
sources at ss_cold and the extreme output levels).

Mirror ratios and finger widths
-------------------------------

In the first operating point with the new bias, the OTA tail, drawn as four
20 um fingers, carried 544 uA at tt against 25 reference units of one 3.2 um
finger, and the input pair took the excess from the sinks. The same effect
put the load mirror of ``sespa_boost_pcas`` at 4.75 instead of 4, and the
sources, drawn as twelve fingers, 2 % under 30 reference units. Each mirror is
now drawn in fingers of its reference's width: the tail as 25 fingers of
3.2 um, the sources as 30 fingers of 16.67 um, the sinks and the booster
folding sinks in fingers of about 13.7 um, and the booster loads in fingers of
their diode's width. The currents then hold within 1.5 % of their ratios over
the corners.

Operating points outside the sign-off settings
----------------------------------------------

The scratch operating-point runs used while sizing were first made without
the ngspice settings of the sign-off runs (``ngbehavior=hsa`` among them). In
that session the tail trimmed to 75 um carried 500 uA, while the sign-off
settings gave 470 uA, and the output common mode of the clocked amplifier came
out 30 mV to 50 mV above the estimate of the DC run. Every trim was redone
with the sign-off settings, and the DC estimate now agrees with the clocked
amplifier within about 15 mV.

Booster common-mode sense off balance
-------------------------------------

``sespa_boost_pcas`` held the PMOS cascode gates 136 mV to 168 mV below vcasp
at every corner. Its output branches carried 6 uA at tt (2.8 uA at ss_hot)
against the 10 uA at which the load mirror balances the sense pairs, so the
sense pairs were switched over to one side and the booster's common-mode loop
left the fold nodes about 0.1 V low. The PMOS cascodes then sat 0.2 V into
triode at ss_hot. The branch current is the difference of the folding sources
and half the tail, so an error of a few percent in either is a large error in
the branch. Both boosters now run 20 uA branches, the pcas tail is trimmed for
its real Vds, the sense tails are trimmed for the load balance, and the sense
pairs are wider. The common-mode offset of both boosters is now within
15 mV of their references.

Model check failures at narrow fingers
--------------------------------------

With the load mirror of ``sespa_boost_pcas`` drawn in 1 um and 1.5 um fingers
at L = 0.5 um to 1 um, a plain ngspice run stopped in the BSIM parameter
check (Pclm or Dsub negative) of the kit's bin for that geometry. The
sign-off runs skip the model check and gave figures for these devices. Those
bins are avoided, and the loads use 2 um fingers.

Follower-based cascode level
----------------------------

To make vcasp follow the Vdsat of the standard PMOS sources instead of the
overdrive of an lvt diode, a PMOS source follower from vpsrc was tried, with
the lvt diode stacked on its source. The feeder that supplies the follower
sits at a Vsd just under its own Vdsat by construction, so it failed the
50 mV rule for bias devices at every corner. The follower was dropped.

Sink flicker noise after the widening
-------------------------------------

With the sinks widened at L = 2 um, the noise row read 10.35 nV/rtHz at
ff_hot. The sinks gave 4.0 nV/rtHz (fixed share) and 2.5 nV/rtHz (steered
share) per side, almost all of it flicker noise of nfet_01v8, which at a given
current and W/L falls with the square of the length. The sinks were drawn at
L = 3 um with the same W/L, and the row fell to 9.5 nV/rtHz.

Steered share against the CMFB capacitors
-----------------------------------------

With cascoded references the sink gate level that balances the currents
follows vnsnk within the ratio errors, and the switched-capacitor CMFB turns
that difference one for one into output common-mode error. With a steered
share of W = 27 um at L = 3 um (40 uA a side, gm about 0.4 mS) a ratio error
of 1.5 % still gave -12 mV at ss_cold to +10 mV at ff_hot in the DC estimate,
and the clocked amplifier added up to 12 mV of switch charge at ff_hot. The
steered share was doubled to W = 54 um (about 75 uA of the 343 uA a side).
That is 160 um2 of gate per side on vcmfb, twice the share that the first cut
found too large, against 0.2 pF of sense capacitors. The steady state of the
CMFB does not depend on that capacitance, but each refresh now removes only
about 40 % of the error, and the clocked amplifier reaches its level after
about seven periods. The common-mode error at the end of phi2 settles to
-10 mV (ss_cold) to +14 mV (ff_hot).

Booster bandwidth after the wider cascodes
------------------------------------------

The wider cascodes tripled the gate capacitance that the boosters drive, and
the lower booster unity-gain frequency fell to 57 MHz at ss_hot_rclow, under
the x1 closed-loop bandwidth of 75 MHz (ugf_over_bandwidth 0.76). The pcas
common-mode loop had 36 deg of margin, its second pole on the gates of the
larger load mirror. The pcas input pair was widened to W = 20 um, the ncas
input pair to W = 32 um on a 60 uA tail, the pcas loads were shortened to
L = 0.5 um and the ncas sense pairs narrowed to lower their common-mode
crossover. The lower booster unity-gain frequency is now 1.49 to 1.78 times the
x1 bandwidth, and the least booster margin is 56.7 deg.

Booster rows without the core's wiring
--------------------------------------

Once the loop benches moved to assemblies, the booster rows ran on the leaf
schematics with no wiring at all, while the extraction of the drawn core
found 191 fF on each fold node, 139 fF on each output and 54 fF to 76 fF on
the cascode gates, against 10 fF to 40 fF in the old estimates. At tt the
booster margin read 56.9 deg and the booster over the x1 bandwidth 1.66 with
the old estimates, and 59.7 deg and 1.43 with the extracted wiring, for the
same circuit. The leaf assembly now carries the drawn core's wiring between the
nets of the core's own level (``bench/parts/sespa_core_wires.spice``,
generated by ``tools/core_wires.py`` from the extraction, with the cascode-gate
wiring on the OTA side of the probes), and ``[[rebuilt]]`` in
``signoff/sespa.toml`` holds it to the extraction of the layout being signed
off. Capacitance on nets inside a leaf, such as the boosters' own fold nodes,
is not carried.

Inner net of the OTA on the extracted core
------------------------------------------

With the core extracted, ``settle`` stopped at its first run with "no such
vector as v(xdut.xcore.xota.tail)". Magic names that net ``xota_tail`` in the
flat netlist, and the inner-net probe was not translated to it. ``settle`` no
longer reads the tail, and the tail device's margin stands in the
``headroom`` table, which runs on the leaf schematics.

Core gain judged on the schematic
---------------------------------

The first run of ``signoff/sespa_core.toml`` measured 87.2 dB at tt on the
extracted core, but judged the row on the schematic, because the bench
biases the core with ``sespa_bias`` and that cell had no layout. The bias
generator is drawn as its own cell by the same script, so the row is judged
on extracted netlists only.

PMOS cascode headroom at the crossing ff_hot_lowv
-------------------------------------------------

At the crossing ff_hot_lowv (ff, 85 C, 1.71 V, passives low) ``make
crossings`` found the headroom row at 22.4 mV on the PMOS cascodes at the
output extremes, while the sources kept 102 mV. With vcasp one lvt diode
under vdd, the source Vsd is the difference of two lvt gate voltages at
different densities. That difference grew by about 50 mV from ss_cold to
ff_hot, while the Vdsat of the standard sources moved by 40 mV, mostly with
temperature. The sources could not give up the difference, because they hold
only 51 mV at ss_cold. The locked rows of the benches run there are met.

Three trims of a vcasp diode hung from a flipped follower on vpsrc were
tried, so that the diode sits about one source Vdsat under vdd and follows
it. The follower is a standard PMOS at L = 1 um in weak inversion, and its
feeder is held by the follower's drain, so no device runs in triode. A smaller
source Vsd also lowers the source current a little and with it the output
common mode, which costs the NMOS cascodes at ss_hot their last millivolts, so
the width of the diode trades ss_hot against ff_hot_lowv. The least margin of
the headroom row, by the diode's width:

.. list-table::
   :header-rows: 1

   * - Diode width
     - ss_cold
     - ss_hot
     - ff_hot_lowv
   * - 30 um
     - 49.6 mV (sources)
     - 48.0 mV (NMOS cascodes)
     - 48.8 mV (ncas booster M14, M15)
   * - 24 um
     - 59.1 mV (sources)
     - 49.7 mV (NMOS cascodes)
     - 37.9 mV (PMOS cascodes)
   * - 22 um
     - 62.9 mV (sources)
     - 50.4 mV (NMOS cascodes)
     - 32.2 mV (PMOS cascodes)

None reaches 50 mV at the crossing with the locked corners held, and the
crossing is also short on the NMOS side, where the common-mode sense sinks M14
and M15 of ``sespa_boost_ncas`` read 48.6 mV. Their drains follow vcasn,
which cannot rise without taking the NMOS cascodes under 50 mV at ss_hot, so
the mend needs a change in the core as well. The follower was not taken into
this revision, which keeps the lvt diode from vdd, and the crossing stands in
``signoff/pending`` with its figure.

The later revision for the margins (design review R24) mended it in the core:
the sources and every vpsrc copy half as wide again (W = 750 um in 60
fingers), which gives the sources a lower Vdsat, MP1 retrimmed to 1.16 um,
and MK1 a standard-vt device of 4/4.8 um, near square, so that vcasn follows
the Vdsat of the sinks over the corners. ``make crossings`` of that revision
reads 52.1 mV at ff_hot_lowv, 89.3 mV at ff_cold_rchigh and 52.4 mV at
ss_cold_rclow, and the headroom row in ``signoff/sespa_leaves.toml`` holds at
the five corners (52.4 mV at ss_cold the least).

dcgain search under mismatch
----------------------------

``make mismatch`` runs dcgain over 30 samples at tt. On the extracted core the
operating-point search found no root for samples 1, 3 and 10 of the first 14,
while the same samples meet the offset row in the clocked amplifier. A trace
of every step of sample 1 showed the cause. The first differential pass runs
with the common-mode control still at its nominal level, which under mismatch
leaves both outputs near 0.13 V, where the differential gain is small; it
found a "root" there (input 0.33 mV). The common-mode search then moved vcmctl
by 86 mV, the outputs came back into their range with the 0.33 mV input, and
the differential output railed: from one common-mode step to the next it
flipped between +1.5 V and -1.5 V, so the balance had no root in the bracket
either. Alternating one-dimensional searches cannot hold a two-dimensional
root whose differential direction has a gain of tens of thousands and which mismatch
couples to the common mode. Brackets widened tenfold at a time, and a search
that lets the common mode settle first, failed the same way. Each sample also
took 9 to over 25 minutes, because every operating point of the extracted core
starts again from gmin stepping.

Fix: the searches and the 100 GOhm bias resistors are retired. Two DC servos
close both loops in one DC solution (``bench/parts/dc_servo.spice``, used by
``bench/parts/ac_setup.spice`` and by ``bench/core.sp``): the summing nodes sit at the reset level plus
and minus half of 100 times the output error, bounded to +-50 mV by a tanh,
and the CMFB output is held at vnsnk plus the output common-mode error, which
is the balance of the switched-capacitor CMFB. Each reaches its node through
1 GH, a DC short that is over 6e11 Ohm at 100 Hz, and is filtered by 1 TOhm
and 1 mF, so it does nothing where the benches read. A first cut filtered
by 1 MOhm and 1 kF scattered the CMFB loop gain by tens of
degrees between 1 kHz and 30 MHz (phase margin 66.5 deg instead of 106.7 deg
at tt), because the capacitor's admittance spoils the precision of the AC
solution; 1 mF behind 1 TOhm gives the same pole and the old figures. A
first cut without the tanh bounds, referred to the vcmi node itself, found a
solution at +-0.8 V with the inputs pulled a volt away and vcmi at -1 V; with
the bounds and a fixed reference set from the first DC solution, the inputs
stay at the reset level. At tt the figures are unchanged within 0.06 dB and 0.1 deg
(``signoff sim`` of dcgain, core, loop, cmfb, noise, boost and headroom at tt,
before and after), and dcgain takes 47 s instead of 9 minutes.

Mismatch runs: offset in startup, CMFB offset in the common mode
----------------------------------------------------------------

The first ``make mismatch`` after the servos wrote no report, because
``tools/sweep_report.py`` did not read a figure that every sample printed
alike (signoff prints ``samples=6`` for those, not a spread). It now reads
that form and ``name=none``, which fails the report. The second run (31.7
minutes on 8 cores, before the servos were gathered into one subcircuit,
which changed no figure), met every row's bound in dcgain
(least 81.5 dB) and settle (0.0053 mV at 80 ns), with two figures outside
a bound:

- ``startup.error_mv`` reaches 17.8 mV in sample 10. It is the same in all
  six samples of that run (17.74 to 17.82 mV), so it is not a start-up
  failure: the offset bench gives that sample -4.45 mV of input-referred
  offset, and four times that is 17.8 mV at the output. The error against
  gain times the input holds the output offset, which the offset row judges
  (sigma 1.93 mV over the same 30 samples). The startup row is locked without
  mismatch samples; node_distance_mv, 20.1 to 25.3 mV, is at its nominal
  22.5 mV (vcmfb) in every sample.
- ``settle.cm_error_mv`` spreads from -32.9 mV (sample 22) to +11.1 mV,
  sigma 9.5 mV, against -4.8 mV without mismatch; samples 22 and 15 lie
  beyond the project's ±20 mV row, which is judged at the corners without
  mismatch. The switched-capacitor CMFB sets the output common mode as far
  from vcm as vcmctl sits from vnsnk, so the offset between the sinks and
  their bias replica, over the gm of the steered share, appears one for one
  in the common mode. The next note traces it to the bias references and
  records the mend.

Tail and sink references against the output common mode
--------------------------------------------------------

The common-mode spread of the mismatch runs was traced device by device. In a
scratch copy of the netlists a 2 mV source in series with one gate at a time
(with both devices of a core pair together) shifted that device's threshold,
and the settle bench ran at tt, on the extracted core for the bias devices and
on the core schematic for the core devices. The shift of
``settle.cm_error_mv`` per millivolt, times the kit's threshold sigma of the
device, gives its share of the spread:

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Threshold sigma
     - Shift per mV
     - Share
   * - MP6, sink reference source
     - 16.67/1
     - 1.43 mV
     - 4.19 mV
     - 6.0 mV
   * - MT1, tail reference
     - 3.2/1
     - 1.88 mV
     - 2.46 mV
     - 4.6 mV
   * - MP4, tail reference source
     - 16.67/1
     - 1.43 mV
     - 2.96 mV
     - 4.2 mV
   * - MK2, sink reference
     - 13.7/3
     - 0.52 mV
     - 4.44 mV
     - 2.3 mV
   * - MSP and MSN, mean of the pair
     - 500/1
     - 0.19 mV
     - 7.34 mV
     - 1.4 mV
   * - MT, tail
     - 80/1
     - 0.38 mV
     - 2.57 mV
     - 1.0 mV
   * - MP1, vcasp diode
     - 0.97/0.35
     - 18.7 mV
     - 0.05 mV
     - 1.0 mV
   * - MKP and MKN, mean of the pair
     - 185/3
     - 0.10 mV
     - 3.55 mV
     - 0.4 mV
   * - MP2, source reference
     - 16.67/1
     - 1.43 mV
     - 0.11 mV
     - 0.2 mV

Every other device of ``sespa_bias`` shares less than 0.3 mV. Together they
give 9.2 mV against the 9.5 mV sigma of the 30 samples. MP2 hardly counts,
because it moves every copy on vpsrc together, as the global change of the
source current did. MP4, MT1, MP6 and MK2 are single units, each the only
reference of the tail or the sink current against the sources, and an error in
that current reaches the common mode over the gm of the steered share, which
carries under a quarter of the sink.

Both reference branches were therefore widened at their own L, finger width
and density, with their cascodes scaled alike. Scratch trials with four and
nine units cut the sigma of samples 1 to 10 from 6.6 mV to 3.1 mV and 2.4 mV,
and sample 22 from -32.9 mV to -18.3 mV and -13.4 mV. Six units were taken:
MP4 and MP6 W = 100.02 um, MT1 W = 19.2 um and MK2 W = 82.2 um, each in six
fingers, with MP5 and MP7 at 338.4 um, MT2 at 38.4 um and MK3 at 105.6 um in
six fingers. Both branches carry 120 uA instead of 20 uA. The layout script
draws each as six fingers of the former unit, and DRC and LVS of
``sespa_bias`` pass, its area growing from 2438 um2 to 5329 um2.

The figures below are from ``signoff sim signoff/sespa.toml BENCH --corner C``
(extracted core, bias schematic), the spread with ``--samples 10`` and the
30 samples with ``make mismatch``. Samples 15 and 22 were rerun alone from
the sample deck with the seed of that sample, which is its number.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ``settle.cm_error_mv``, samples 1 to 10 at tt
     - -19.90 to -0.33 mV, sigma 6.58 mV
     - -9.90 to -1.87 mV, sigma 2.70 mV
   * - ``settle.cm_error_mv``, samples 15 and 22 at tt
     - -23.98 mV, -32.87 mV
     - -12.92 mV, -15.71 mV
   * - ``settle.cm_error_mv``, 30 samples at tt
     - -32.87 to 11.09 mV, sigma 9.5 mV
     - -15.71 to 3.32 mV, sigma 4.2 mV
   * - ``settle.cm_error_mv`` at tt, ss_cold, ss_hot
     - -4.76, -10.52, -6.36 mV
     - -4.55, -7.34, -2.94 mV
   * - ``settle.error_mv`` at tt, ss_cold, ss_hot
     - 0.0029, 0.0032, 0.00078 mV
     - 0.00061, 0.0000049, 0.00077 mV
   * - ``settle.error_45ns_mv`` at tt, ss_cold, ss_hot
     - 0.021, 0.013, 0.246 mV
     - 0.021, 0.015, 0.254 mV
   * - ``cmfb.pm_deg`` at tt, ss_cold, ss_hot
     - 106.7, 104.9, 105.6 deg
     - 104.2, 101.5, 102.8 deg
   * - ``dcgain.min_db`` at tt
     - 89.00 dB
     - 89.00 dB
   * - ``loop.pm_x1_deg`` at tt
     - 86.53 deg
     - 86.53 deg
   * - ``headroom.min_margin_mv`` at tt
     - 64.9 mV
     - 64.9 mV
   * - ``power.total_mw`` at tt
     - 2.75 mW
     - 3.11 mW

Every sample now lies within the project's cm_error row. Of the remaining
sigma of 4.2 mV, the four references give about 3.7 mV by the shares above,
and the core's devices and the vcasp diode most of the rest. The nominal
common mode also moved towards vcm at every corner that was run, by 0.2 mV at
tt and 3.2 mV to 3.4 mV at ss, which was not traced further.

Source headroom after the wider references
------------------------------------------

The whole sign-off run after the reference change failed the project's
headroom row at ss_cold: the PMOS sources MSP/MSN kept 49.4 mV at -0.8 V of
output, against 50.9 mV before (``signoff sim signoff/sespa.toml headroom
--corner ss_cold``, leaf schematics with the core's extracted wiring, before
and after). The six-finger tail reference copies its current into the
25-finger tail more exactly than the single finger did, so the tail carries
503.2 uA instead of 508.5 uA there. The PMOS cascodes then carry 2.4 uA more,
their gate-source voltage grows, and the fold nodes sit about 1.5 mV higher
above the vcasp level that the pcas booster holds on the cascode gates.

MP1, the vcasp diode, was retrimmed from W = 0.97 um to 0.94 um, which lowers
vcasp and the fold nodes. Over the five corners the least margin is then
51.3 mV (ff_hot, the ncas booster's sense sinks, which vcasp does not move),
with 53.3 mV on the sources at ss_cold and 55.1 mV on the cascodes at
ss_hot. W = 0.92 um gave 55.9 mV on the sources but left the cascodes 51.0 mV
at ss_hot. The lower fold level costs the crossing ff_hot_lowv, already below
the row, 3.2 mV on the PMOS cascodes (22.3 mV to 19.1 mV, ``signoff sim
bench/crossings.toml headroom``). The mismatch report was not rerun after
the retrim, so its figures are those of W = 0.97 um.

Model slew from the x1 range
----------------------------

The notes from here on come from the ``model`` bench and its block runs on
the extracted core, and from the real-number model in Icarus, at the corner
named. The first cut of the bench took the x4 slew rate from the large x1
step, scaled by the load that each range slews, which follows from its time
constant and feedback factor. At tt the x1 step slewed at 0.155 V/ns with time
constants of 1.97 ns (x1) and 3.88 ns (x4), which scale to 0.196 V/ns, while
the x4 steps slew at 0.165 V/ns (settle row) to 0.208 V/ns (overrange). The
scaling assumes one pole in each loop, and the x1 small step does not settle
as one (its time constant drifts from 1.8 ns to 2.0 ns), so it does not hold. The block run now ends with two x4 overrange samples
from an empty load (0 V held, targets of -2 V and +2 V), and the slew rate is
their steepest slope, corrected for the tanh transition of the model at the
distance from the ideal target (0.216 V/ns at tt).

Overrange samples that did not clip
-----------------------------------

The first block run held overrange samples of -1.5 V and +1.5 V. The OTA
reached 1.484 V at tt, so those samples showed no swing limit. The targets are
now -2 V and +2 V, and the output stops at 1.733 V, which the model takes as
its swing.

Doublet fitted to the phi2 edge
-------------------------------

The first fit of the doublet read the held x4 small step up to the 50 % point
of the falling phi2 edge. In the last nanosecond the falling switches move
the output by up to 0.8 mV, and the slow time constant went to the end of its
grid (1.08 us at tt). Every phase is now read only up to 1 ns before phi2
falls, where its final value is taken, and the tail gives 30.5 ns and a weight
of -1.5e-5 at tt.

Model record one step late
--------------------------

The first model advanced in 50 ps steps counted from each phi2 edge, and the
testbench sampled the output at the same instants. Icarus ran the two in
either order, so the record could lag the model by one step, and the
single-pole case of ``tests/test_model.py`` read 5.459 mV at 20 ns against
5.390 mV. The model now steps on a fixed time grid, with the first step of a
phase starting where the delay ends, and the testbench strobes its samples at
the end of each time step.

Start of the amplifying phase
-----------------------------

The small steps show the loop acting about 0.52 ns after the 50 % point of
phi2, while the edge turns the switches on and the ADC load shares its held
sample with the reset output. With that taken as a first-order lag of the
loop's drive instead of a delay, the model slewed early, and at tt the settle
row's step agreed within 1.95 mV at 20 ns instead of 1.57 mV with the delay
(both with the first slew rate of 0.228 V/ns). The model keeps the delay.

Kick of the new sample
----------------------

At ss_cold the overrange steps first move about 4 % of their target the wrong
way within 0.5 ns, the kick of the new sample through Cf, and then recover at
0.36 V/ns. The first slew fit took that recovery for the slew and failed. The
steepest slope is now read only where the output has covered 10 % to 50 % of
its way, which gives 0.212 V/ns at ss_cold. A start term for the kick was
tried beside the share and the delay, with a third small step in each range
(to the negative of the sample held). In a small step the kick scales with the final
value exactly as the delay does, so the three steps could not tell them apart,
and the kick was dropped. The delay holds both (0.07 ns at ss_cold, 0.54 ns
at tt), and the third step stays in the least-squares fit of share and delay.

x1 small step at ss_cold
------------------------

The x1 small step at ss_cold settles with a time constant that drifts from
1.8 ns to 2.2 ns, 0.087 off a straight line in the log of the error, and the
first fit refused anything beyond 0.05. The bound is now 0.15, which still
refuses ringing and the sum of two comparable poles. The x1 range is not
compared with the transistors.

Error lines split by the log
----------------------------

The bench first wrote ngspice's output and error streams into one log. At
ss_cold an echo line of the gain sweep was cut in two by the notes of gmin
stepping, its second half began with "error", and the bench took it for an
ngspice error. The two streams now go to separate files, and both are read.

Slower settling after the slew
------------------------------

On the transistors the settle row's step settles with a time constant of
about 4.1 ns just after the slew, which falls to 3.9 ns by 40 ns, while the
small x4 step of the block run gives 3.88 ns at tt. A scratch run of the x4
loop at each output level from -0.8 V to +0.4 V at tt moved the crossover by
under 1.5 %, so the excess comes from the slew itself, whose recovery the
single time constant of the model leaves out. It stays in the agreement at
20 ns (1.30 mV at tt, 2.75 mV at ss_hot) and is 0.17 mV and 0.72 mV at 30 ns.
The time constants are still taken from the small steps alone, so that the
comparison with the settle row's step stays a prediction. Not mended.

Kick stronger than the delay
----------------------------

A copy of the design with the bias generator's MN1 at L = 4 um (the source
reference and its copies at about a quarter of their current) gave no model
figure at ss_cold. Its small x4 steps start ahead of the loop's own pole,
because the kick of the new sample through Cf outweighs the delay of the phi2
edge, and the fit refused the negative delay (-0.60 ns) that the small steps
gave. A negative delay is now a lead: when phi2 rises, the model moves the
output by that much settling at once. Every corner of the design gives a
positive delay (0.07 ns at ss_cold, 0.54 ns at tt), so its figures are
unchanged.

Planted fault of the model rows
-------------------------------

The planted fault of the model rows must leave a circuit that the bench can
still fit, so that a row fails with a figure rather than a refused fit. Four
slips were tried with ``signoff sim signoff/sespa.toml model`` at tt and
ss_cold on patched copies:

- the input pair at L = 5 um: the x4 time constant grows to 20.9 ns at tt,
  but the gate capacitance on the summing nodes changes the start of each
  step so much that share and delay no longer describe it (share 0.23, delay
  -9.6 ns), and the fit stops there;
- the input pair at W = 4 um: at tt the open-loop deck's DC servos do not
  hold the operating point (the CMFB balance stays 1 mV off), so the deck
  writes no gain;
- the pcas booster pair at L = 5 um in the schematic and the layout: its
  doublet falls near the loop's own pole, and the x4 small step no longer
  settles as one pole (0.25 off a straight line in log);
- MN1 of the bias generator at L = 4 um: the bench fits (tau 8.7 ns, slew
  0.079 V/ns at tt), but settle_model reads 0.26 mV at tt, within its limit.

MN1 at L = 8 um gave settle_model 7.8 mV at tt, but at ff_hot the x1 small
step strayed 0.165 from one pole and the fit stopped. MN1 at L = 6 um is the
planted fault (``bias_mirror_length``): the bench fits at all five corners,
and settle_model reads 1.90 mV (ss_cold) to 7.52 mV (ss_hot), 2.43 mV at tt,
beyond its 0.8 mV limit everywhere. These trials ran on the sources before the
wider bias references; the fault was caught again by the whole sign-off runs
of the final sources, whose figures for it were not copied here.

Sign-off run beside a layout build
----------------------------------

One whole ``signoff run signoff/sespa.toml`` started while ``make sfdr`` was
building its prerequisites, and every row of the extracted core gave no value
("there is no file build/layout/sespa_core.mag"), because ``make layout``
rewrote the layout while signoff read it. The run was repeated alone. A run
beside it now calls ``tools/linearity_report.py`` directly, after the layout
is built.

Gain network switches at the shortest channel
---------------------------------------------

The first drawing of ``sespa_gain`` shorted switch gates to outp and vcm in
LVS. At L = 0.15 um with more than one finger, the kit's generator widens the
finger pitch to 0.48 um and puts every other gate contact at the bottom of the
device, where the row procs run the source and drain tracks. The short-gate
switches are now drawn as one-finger devices side by side, which LVS merges
into the schematic's multi-finger devices, and the row procs are unchanged.

Top plates of the gain network floating
---------------------------------------

LVS first found 6 capacitors where the schematic has 20. A via4 drawn 0.8 um
square got no cut in the GDS, so most top plates were on no net. Via4 is now
drawn 1.2 um square, on a metal4 tab beside each unit, since it cannot sit
over the MIM top-plate contact.

Summing-node load lopsided
--------------------------

With the top-plate straps in the gaps beside the dummy rows, the extracted
network read 50 fF from sump to vss against 24 fF for sumn. The straps now run
along their own rows, over their own units only, and the summing-node pins sit
on the side edges, which gives 36 fF and 31 fF to vss and 66 fF and 61 fF in
the summing-node row of ``signoff/sespa_gain.toml`` at tt.

Charge ratio read with one side driven
--------------------------------------

The first cut of the gain network's bench drove one side alone and read a
charge ratio of 3.871 in x4 and 0.986 in x1, because outp couples into the
floating bottom-plate node. The bench now drives both sides apart, as the
amplifier does, and reads 4.002 and 1.000.

Extracted MIM units larger than the kit's model
-----------------------------------------------

Magic's extraction of a generated cap_mim_m3_1 unit adds 11.4 fF between the
plates and 1.1 fF from the top plate to the substrate to the model's own
capacitance, measured on a lone unit. The ten units of a summing node read
2607.8 fF extracted against 2486.4 fF for ten kit units, so a row that
subtracted ten kit units read 188 fF and 180 fF. The summing-node row
therefore reads Cs and Cf at the network's own ports (inputs driven apart in
phi1, outputs driven apart in phi2) and prints the kit-unit figure beside it
(``kit_units_ff``). The ratio of Cs to Cf is unchanged.

Driver gates shorted to their source stubs
------------------------------------------

The first drawing of ``sespa_phases`` shorted vdd to vss. The kit's generator
puts the gate contacts of a multi-finger device shorter than 0.26 um
alternately on top and at the bottom, and the bottom ones landed on the
source stubs of the row procs. Every L = 0.15 um finger of the drivers is now
a one-finger device, mirrored to face its neighbour, as in the gain network.

Delay chain too slow once drawn in rows
---------------------------------------

The four long-channel delay stages of the late phase (W = 0.42 um and
0.84 um, L = 0.5 um) were sized on the schematic with no wire load. Drawn in
the rows of the shared procs, each of their nodes carried 5 fF to 14 fF of
wiring, about as much as its gate load, which doubled every stage delay, so
the late gap of the extracted drivers read -0.42 ns at tt and 0.09 ns at
ss_hot against at least 1.0 ns. The chain and the light p1x stages are now
drawn as stacked inverters with short straps (about 2 fF a node), and the two
NAND gates have a row pair of their own under the chain. The late gap of the
extracted drivers then reads 1.165 ns at ss_hot, the least of the five
corners, in ``signoff run signoff/sespa_phases.toml``, against 1.82 ns on the
schematic.

Driver columns through the blocks' straps
-----------------------------------------

Metal3 columns of the drivers ran through the metal3 drain straps of the
blocks, which shorted p1x to an inner node of the gain4 buffer, and a via2
stacked on a via1 broke via2.4a and via2.5. The columns now keep 0.8 um from
the straps, and via2 stands beside via1 on each drain.

Fault build opened a driver node
--------------------------------

The first layout half of the ``p1e_from_late_phase`` fault opened node d4 and
failed LVS instead of the phase row, because a metal2 link from a drain to its
column did not reach the drain when the column lay on its left. Each link now
spans both sides of its drain and gates, and the fault keeps LVS matched and
fails phase_early at all five corners.

Bias row at the wrong current density
-------------------------------------

The first vcasp load of the bias generator's row was one copy of MCP carrying
the whole 600 uA of the source copy, where the core's MCP carries 350 uA. The
copy is widened by 600/350, so it runs at the core's current density and its
source at the core's level.

Late gap thin once the chain was drawn
--------------------------------------

With the chain drawn as stacked inverters, the late gap still read 1.165 ns
at ss_hot and 1.27 ns at ss_cold, while the early gap had 1.74 ns at ss_hot.
The last of the four delay stages (d4) drives both NAND gates and their
column, about three times the load of the other stages, and was the slowest
stage, about 0.44 ns at ss_hot. It now has L = 0.3 um at the same W, which
speeds it up by about 0.25 ns at ss_hot and 0.15 ns at ff_hot. In
``signoff run signoff/sespa_phases.toml`` (extracted drivers, the gain network
schematic as load) the least late gap is 1.410 ns (ss_hot) and the least early
gap 0.953 ns (ff_hot), with the area unchanged.

Gain network sides not alike
----------------------------

In the first drawing of ``sespa_gain`` the rows of side p stood on the edge of
the array and those of side n inside it, the top-plate straps of one side ran
left and those of the other right, and the switch rows were not mirrored. In
the extracted network sump carried 66.3 fF besides Cs and Cf and sumn 60.7 fF
at tt. With every leaf extracted, the x1 small step of the ``model`` bench
then showed an overshoot of +27 uV at 20 ns that decayed with about 25 ns,
and the model's fit stopped at it ("does not settle as one pole"): a
common-mode movement of the outputs turns into a differential error through
the unequal feedback factors. A scratch run with 5.6 fF added to sumn cut the
tail to about 7 uV, and a run with vpsrc held by 1 uF left it unchanged, which
placed the cause in the gain network. The cell is now drawn as its left half
and the mirror of it with the nets exchanged: a 4-column by 5-row array in a
ring of dummies, straps of each half row into summing-node columns in a
centre channel, mirrored switch rows with the summing-node resets innermost,
and two columns and pins for every net that both halves use. The summing
nodes now differ by 0.23 fF to 0.29 fF over the five corners, and every
twin pair of nets is within 0.7 %. The odd unit counts of Cs1 and Cx cannot
centre exactly under this symmetry, so Cs1 of each side sits 6.1 um from the
centre and Cx 4.3 um, on opposite sides, which cancels a linear gradient in
the differential gain to first order.

Summing-node columns at the cell edges
--------------------------------------

The first mirrored cut ran the summing-node columns at the cell edges with
joints across the whole width, and the summing-node row read 126 fF, then
98 fF, against 100 fF. Metal5 along 115 um joints and 100 um edge columns adds
its perimeter capacitance to the substrate, and the parallel joints add
coupling between sump and sumn. The columns now stand in a centre channel 8 um
wider, with the resets innermost and 5 um joints, and the row reads 70.1 fF at
worst (ss_hot). A full-width metal4 bar across the bottom dummy row shorted
both centre columns to vss on the way and is now split into halves.

Stacked references against the output common mode
--------------------------------------------------

The vtail and vnsnk legs of ``sespa_bias`` carry 120 uA each, in six
parallel units, since they were widened for the output common mode's spread
(Tail and sink references against the output common mode), and the bias
generator draws 311 uA in all. Running both legs at 20 uA on the same area
would save about 0.36 mW, and the project's power_budget row (at most 2.9 mW
at tt) needs it. Each reference and its source copy were made a stack of
devices in series, whose W/L is that of one unit on several units of area.
Three attempts, each recorded in full in the row's out_of_reach records
(``doc/attempts``):

1. Three devices a stack, each three units wide: ``signoff run
   signoff/sespa_bias.toml`` read bias_currents 4.05 % to 10.57 % over the
   corners (at most 5 %). The upper devices of a stack sit above the rail
   with their body at the rail, so their threshold rises by the body effect,
   and more so when hot.
2. The same stacks widened for it (NMOS about 3.3 units, PMOS 3.15 units):
   bias_currents within 3.8 %, power 2.867 mW at tt, but the headroom row in
   ``signoff/sespa_leaves.toml`` fell to 45.5 mV at ss_cold and 41.5 mV at
   ff_hot. The tail and sink currents still swing by about 3.5 % together
   over temperature; the CMFB takes the difference from its steered share of
   the sinks (61 uA where 79 uA are meant at ss_hot), and the output common
   mode moves with it, towards the sources when cold and towards the NMOS
   cascodes when hot.
3. Two devices a stack, two units wide, on a scratch netlist: the swing is a
   third smaller, and the headroom row reads 55.2 mV at ss_hot and 53.6 mV
   at ff_hot but 44.7 mV at ss_cold, with less matching area than today.

None holds the headroom row, which had been met, so the legs stay at 120 uA
in six parallel units, and power_budget stands in ``signoff/pending`` at
3.23 mW. A reference that meets both would need a stack free of the body
effect (PMOS devices each in a well of its own, and no such choice for the
NMOS), or a CMFB share large enough that a few per cent of tail and sink
current no longer moves the common mode.

Slow tail after the large step
------------------------------

The datasheet called the error tail after the fast x4 settling, some
microvolts from 60 ns on, the doublet of the gain boosting. A booster doublet
would lie near the booster's unity-gain frequency, with a time constant near
1.5 ns, not the 18 ns to 50 ns that ``settle`` fits to the tail
(``tail_tau_ns``, 60 ns to 200 ns after phi2 rises), so the claim was not
shown. Scratch runs of the settle deck, each with one bias line of the core
held by 1 uF to ground, traced the tail to the bias lines that the step kicks
through the gate-drain capacitance of the core's current sources. On the
design before the wider input pair, at tt, holding vpsrc removed the tail and
holding vnsnk did not. On this revision, at ss_hot with every cell extracted:

.. list-table::
   :header-rows: 1

   * - Held by 1 uF
     - Error at 80 ns
     - Error at 45 ns
     - Tail
   * - nothing (the sign-off run)
     - 8.2 uV
     - 0.323 mV
     - -24.3 uV at 60 ns, 18.0 ns
   * - vnsnk
     - 0.61 uV
     - 0.331 mV
     - changes sign, no single pole
   * - vtail
     - 2.7 uV
     - 0.314 mV
     - changes sign, no single pole
   * - vpsrc
     - 10.3 uV
     - 0.326 mV
     - -26.1 uV at 60 ns, 19.6 ns
   * - vcasp
     - 8.0 uV
     - 0.321 mV
     - -23.3 uV at 60 ns, 18.1 ns

With the sources half as wide again and vpsrc driven by their wider reference,
the sink line vnsnk, then the tail line, now carry most of it: the step moves
the sink and tail drains, their gate-drain capacitance kicks the two bias
lines, and the output common mode that follows them while they recover
leaves a differential error through the small differences of the two sides.
The tail is far below the 0.8 mV limit at 80 ns at every corner, and the
datasheet now names its source instead of the doublet.

Model agreement where the large step still settles
--------------------------------------------------

With the model's slow pole and doublet fitted on its own large x4 step (design
review R22), the whole ``signoff run signoff/sespa.toml`` on every extracted
cell read model_agreement_30ns from 9.9 % (ss_cold) to 34.0 % (ff_hot) and
model_agreement_45ns from 29.8 % to 70.6 % (ss_hot_rclow), against at most
25 %: the model settled faster than the transistors. At tt its error was 0.84
against 1.16 mV at 30 ns and 0.019 against 0.031 mV at 45 ns. The large
step's error falls with about 4.1 ns from 20 ns to 45 ns, where the small
steps that give the model its time constant settle with 3.88 ns; over eleven
time constants the 6 % difference is nearly a factor of two. The doublet,
fitted from 62 ns on, could not take it up.

The model's time constant now grows with the square of the output level it
settles to, tau (1 + K v^2) with v held within the fitted gain range, and K
(LEVEL_SLOWING_X4) is fitted from the large step's error between 20 ns and
45 ns against the small-step time constant. ``signoff sim signoff/sespa.toml
model --corner tt`` then reads 4.6 % at 30 ns and 6.5 % at 45 ns, and the
settle_model and model_agreement rows are unchanged in kind (0.0015 mV
against 0.8 mV). The whole sign-off run of the results table gives, at 30 ns
and 45 ns: tt 4.6 % and 6.5 %, ff_hot 3.1 % and 36.0 %, ss_hot 20.6 % and
43.6 %, ss_hot_rclow 40.9 % and 75.4 %, ss_cold 56.4 % and 52.2 %. At ss_cold
the term came out negative (-0.15): the model bench's large step, from a
-0.6 V sample, settles faster there than its small steps, while the settle
row's step from a held -0.8 V sample is slower, so one level term does not
describe both. At the hot corners the transistors' error at 45 ns holds the
recovery of the bias lines (Slow tail after the large step), which the model
does not carry. Both rows stand in ``signoff/pending`` after these two
attempts; a third would fit the term on a step like the settle row's, with
the bias-line recovery as a second slow pole.
