power_budget, attempt 1: stacked references at three units a device
=====================================================================

Change: the vtail and vnsnk legs of ``sespa_bias`` at 20 uA instead of
120 uA. The tail reference MT1, the sink reference MK2 and their source
copies MP4 and MP6 each became a stack of three devices in series, each
device three units wide (MT1 9.6/1, MK2 37.4/3, MP4 and MP6 75/1), so that
the stack has one unit's W/L on nine units of area. MT2, MK3, MP5 and MP7
were scaled to a sixth, at the same current density. Schematic and layout
script changed together; DRC and LVS of ``sespa_bias`` passed.

Run: ``signoff run signoff/sespa_bias.toml`` (extracted bias generator).

Result: bias_currents 10.57 % at ss_hot against at most 5 %; the five
corners gave 4.05 % to 10.57 %, four of them outside. The upper devices of
each stack sit above the rail with their body at the rail, so their
threshold rises: at ss_cold settings the PMOS stacks passed 18.67 uA at
-40 C and 19.20 uA at 125 C into the legs, and the NMOS stacks set their
copies 11 % (-40 C) to 17 % (125 C) high. Not taken.
