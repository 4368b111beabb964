# The parked input

With EN low the bias lines park, so the input buffer's cascode and its J sink are off. A PMOS
switch in `lq_inbuf` (XPK, 1 µm × 0.5 µm, gate on the shifted EN) then holds IIN at VDDC for
either sign of the sensor's current. Current out of the pin comes from the drive rail's diode,
and current into the pin goes into the rail's parked bleed, a 0.5 µm × 12 µm PMOS from VDDC to
VSS with its gate on the shifted EN, which sinks about 1.7 µA at slow_cold (about 2.0 µA with
the rail's own 0.4 µA bleed, parked operating point of the clock bench), more than the sensor's
1 µA peak. Running, the switch's gate and source are both at VDDC and IIN sits below it, so the
switch is off, and the parked bleed is off too.

## What was wrong

Without a hold IIN had no path while parked, and a sensor that kept driving the pin pushed it
onto a junction: the devices bench at fast_hot, with a 1 µA, 1 kHz tone and EN low, found IIN
0.563 V below VSS (0.807 V at slow_cold).

A first switch to VDDC, with the rail's bleed at about 0.4 µA, let the sensor's positive
half-wave lift VDDC from 3.19 V to 3.39 V within 280 µs in a parked run at fast_hot, and the init
Schmitt trigger's output, kicked on each CLK edge, reached 3.50 V against the 3.3 V gate rating.
The bleed was first made a 0.5 µm × 40 µm NMOS diode in place of 0.5 µm × 200 µm (1.7 µA at
slow_cold, 2.4 µA at tt, 3.1 µA at fast_hot, always on). That lowered the running VDDC by 57 mV
at slow_cold, and the clock bench at slow_cold then found no operating point (gmin stepping,
source stepping and the transient operating point all failed, fresh-clone run at b2e5a5b). The
always-on bleed is back at 0.5 µm × 200 µm, and the parked bleed above is switched by EN, which
gives the clock bench its operating point at slow_cold again (non-overlap 87.1 to 123.6 ns,
overlap 1.35 to 2.07 ns over the three corners, `signoff sim`).

## Checks

Parked runs of the whole macro with the always-on 40 µm bleed (the fixture with EN low and the
clock running, scratch decks run by hand with the sign-off header of each corner), judged from
40 µs to the end; they were not repeated with the switched bleed. The tone is
±1 µA at 1 kHz from 20 µs to 1.04 ms, a whole tone period, and the DC runs last 420 µs.
Schematic figures:

| Corner, sensor | IIN (V) | VDDC (V) | largest \|V_GS\| of an input gate (V) | switch \|V_GS\|, \|V_GD\| (V) |
|---|---|---|---|---|
| fast_hot, ±1 µA tone | 3.042 to 3.129 | 3.019 to 3.123 | 0.558 | 3.123, 3.130 |
| fast_hot, +1 µA | 3.089 to 3.129 | 3.055 to 3.123 | 0.511 | 3.123, 3.130 |
| fast_hot, −1 µA | 3.042 to 3.079 | 3.019 to 3.084 | 0.558 | 3.084, 3.079 |
| slow_cold, ±1 µA tone | 2.218 to 2.308 | 2.214 to 2.299 | 0.782 | 2.299, 2.308 |
| slow_cold, +1 µA | 2.281 to 2.308 | 2.259 to 2.299 | 0.719 | 2.299, 2.308 |
| slow_cold, −1 µA | 2.218 to 2.240 | 2.214 to 2.249 | 0.782 | 2.249, 2.241 |

The input gates are those on IIN (the input diode and the output unit, from VDDA) and the
cascodes on VBPC and VBNC, which park at VDDC. IIN stays at least 0.47 V below VDDA and far
above VSS, and VDDC stays below 3.13 V at fast_hot, where the earlier bleed let it reach 3.39 V. The J sinks' gates are at VSS while parked, with up to 2.54 V across gate and drain
at fast_hot. These runs cost 8.2 to 10.7 s of CPU per clock period at fast_hot and are not part
of the sign-off run; the devices bench's parked record has not been rerun with the switch.

## Frozen point of the stab bench

With the switch in place the stab bench's frozen operating point (EN and CLK held high, the AC
sweeps' starting point) is not found at fast_hot or slow_cold: gmin stepping, source stepping
and ngspice's transient fallback all fail, the last at the clock generator's init node. The
switch is off in that state, so it is the solver's path to the point that it spoils. An `ac`
right after the transient, without a reset, does not help either, because ngspice starts every
operating point from zero (a latch of kit MOS, set by a transient, came back metastable from
the next operating point).

The bench now writes the node voltages at the end of its transient, late in phase 1, and loads
the deck again with them as nodesets. In a scratch run at fast_hot (+1 µA) Newton's method then
found the frozen point in 14 iterations, with no stepping. The stab bench became a command bench
(`lq.stab_bench`) for this, since a deck cannot load itself again.
