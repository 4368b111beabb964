# Trim DAC summing node

## Design

The trim DAC switches binary-weighted NMOS units (10, 20, 40 and 80 nA, one 10 nA unit an
instance) into its summing node SUM. With TRIM4 = 1 SUM is switched to OUT and the DAC sinks.
With TRIM4 = 0 SUM is switched to the diode PS of a PMOS mirror whose copy sources the same
current into OUT. The units are a ratio of IBIAS: two 20.6 µm devices in series on VBN give about
0.25 µA, which five PMOS units and five NMOS units divide down to 10 nA.

The magnitude bits TRIM3..TRIM0 drive their switches straight from the VDDD pins. Each switch
sits on its unit's drain and works as its cascode, so the drain D stays at VDDD − V_GS while the
bit is set: 0.35 V at slow_cold (VDDD 1.08 V, −40 °C) for the 80 nA bit, where the unit needs
about 0.1 V. A unit whose bit is clear is not steered anywhere. Its switch is off and the unit
pulls its own drain to VSS, so the reference never sees a change of load. Only the sign needs a
VDDD to VDDC shifter (`lq_lvlup`), because the sink switch must pass current from OUT, which sits
above VDDD.

With VDDD absent every trim pin is at VSS, so every magnitude switch is off and the DAC reads
code 0 whatever the sign shifter rests at.

## What was wrong at code 0

The mirror's diode carries nothing at code 0 and while the DAC sinks. A diode at zero current
has no defined voltage, so PS and SUM drifted up towards VDDA at the rate leakage allowed. In the
static bench at fast_hot SUM reached VDDA − 0.40 V, which made the summing switches the worst
gates of the macro at 3.1976 V, and a node with almost no conductance is what Newton does not
tolerate in the whole-macro transients.

The first fix switched a keeper unit into PS whenever the mirror had nothing to source, and
steered the mirror's copy to VDDC then. That took a row of static gates on the shifted trim bits
(zero detect, SINK, IDLE) and a shifter on every bit: 84 MOS in the DAC and 50 in its five
shifters, all evaluated at every Newton iteration while never switching.

## Fix

A keeper unit now runs into PS all the time, and one more unit on NU sinks the mirror's copy of
it at OUT. The mirror never loses its current, PS sits at its code-1 voltage at code 0 and while
sinking, and the two 10 nA currents cancel at OUT to within the match of the two units and the
mirror. The zero detect, the steering switches and the shifters of the magnitude bits are gone.
The DAC has 45 MOS and the sign shifter 10, so 55 in place of 134.

With EN low the reference stops, so the keeper stops with it. The switch XPH holds PS, and SUM
with it, at VDDC, and a PMOS on each unit's drain holds D at VDDC, since the unit and its switch
are then both off. A set bit then has VDDC on both sides of its switch and draws nothing.

## Checks

The bench `trimdac` (`signoff sim signoff/lattice_quarter.toml trimdac --corner C`) runs the DAC
with the real `lq_bias`, drive rail and shifters, IBIAS through the fixture's 100 MΩ and 2 pF,
OUT held at VDDA/2 by a source that reads its current. It steps through the codes 0, 1 … 15,
−15 … −1, 0 inside one transient, 60 µs a code, and reads each code over the last 4 µs of its
slot. Schematic figures, current out of the pin:

| Code | tt (nA) | slow_cold (nA) | fast_hot (nA) |
|---|---|---|---|
| 0 | 0.058 | 0.036 | 0.150 |
| +1 | 10.082 | 9.938 | 10.260 |
| +7 | 70.208 | 69.318 | 71.004 |
| +8 | 80.209 | 79.185 | 81.153 |
| +15 | 150.342 | 148.448 | 152.003 |
| −1 | −9.958 | −9.858 | −10.009 |
| −7 | −70.037 | −69.203 | −70.706 |
| −8 | −80.030 | −79.064 | −80.842 |
| −15 | −150.124 | −148.302 | −151.647 |
| LSB, (I(+15) − I(−15))/30 | 10.016 | 9.892 | 10.122 |
| DNL at 7 → 8, source and sink (LSB) | −0.0015, −0.0023 | −0.0025, −0.0031 | +0.0027, +0.0014 |
| settling after a code change, to 1 nA and to 0.1 nA (µs) | 5.1, 12.8 | 4.8, 12.1 | 5.4, 13.8 |

The DNL figures are systematic only, since the schematic runs carry no mismatch. The slowest
settling follows the larger changes of the mirror's current (−14 after −15, +15 after +14), set
by the mirror's diode at PS, and is well inside the three clock periods (60 µs at 50 kHz) the trim
search waits. The whole bench, 1.96 ms of transient, costs 7 to 12 s of CPU.

At the typical process the LSB moves from 9.937 nA (3.0 V, −40 °C) to 10.084 nA (3.6 V, 85 °C),
against 10.016 nA at 3.3 V and 27 °C (scratch copies of the tt deck with supply and temperature
changed). Most of that is the supply: the fixture's 100 MΩ from VDDA adds its current to IBIAS.
