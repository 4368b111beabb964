# Lean clock generator: failures on the way

The lean `lq_clkgen` shares one delay between both phases, drives each steering pair from one
line with make before break by drive strength, and holds init with four latches that clear in turn
on CLK high, low, high and low. It came in at 8f723b8 with 76 MOS and was reverted at d7ceab4,
because the whole macro with it stopped at slow_cold. It is back in `cells/` with 78 MOS and a
delay of four chained long-channel stages (the last two sections). The sections follow the order
in which the faults were met.

## Steering pairs broke before they made

The first sizing of the lean `lq_clkgen` gave both lines of each steering pair a 0.5 µm / 1 µm
PMOS. On the clock bench at tt the overlap came out at −0.26 ns: when CLKD fell, the first line
of each pair (P1DB, P2D) rose through the bench's threshold before the second line (P1D, P2DB)
had fallen through it, so the opening leg let go first. The second line only starts to fall once
the first has crossed its own threshold, and a first line that rises in about a nanosecond leaves
it no time.

The first line's PMOS is now 0.5 µm / 3 µm, so it rises about three times slower while the
second line, with its 2 µm NMOS, still switches below 1 V. The overlap is 3.9 ns at tt, 4.7 ns at
fast_hot and 3.0 ns at slow_cold with the final cell (clock bench, schematic).

## A revision stopped the macro's operating point

A revision of the cell gated the init forcing devices from the latch node R4 instead of INITB,
returned the NMOS of the P2 gate to INIT and dropped CLKN, two MOS fewer. The clock bench passed
at all three corners, but the whole-macro idd deck at tt no longer found its operating point.
As with the earlier cells, dynamic gmin stepping, true gmin stepping and source stepping all fail
on `lq_top`, and the run relies on the transient operating point that follows; with the revision
that one stopped too ("timestep too small" at the initial time point, after 193 s of CPU). With
the first cut it succeeds. We did not isolate which of the three changes did it, and the cell is
back at the first cut. The margin of the transient operating point is thin for every cell, so a
change to `lq_clkgen` has to be checked on the whole macro, not on the clock bench alone.

## Delay and latch nodes kicked past the gate rating

The devices bench at fast_hot read 3.3248 V of V_GS and 3.3255 V of V_GD on the NMOS of the
inverter that reads X1, 8 ns after a CLK edge, against the 3.3 V rating. The long delay devices
(PMOS 1 µm / 5 µm, NMOS 0.5 µm / 8 µm) carry enough channel charge that each CLK edge kicked X1
and X2 about 0.14 V beyond the rails. A scratch copy of the clock bench with every node's
extremes measured then showed a second case: each latch's clear device toggles with CLK for as
long as the cell runs, and its gate-drain charge lifted the held node R2 to 3.373 V.

The delay devices are now 0.3 µm wide (NMOS 4.8 µm long, PMOS 1.5 µm), the same W/L with a
third of the gate area or less, on 15 µm MIM squares that kept the non-overlap at 60.8 ns at
fast_hot. The present delay keeps these devices in four stages on 9 µm squares (below).
The clear devices are half as wide and each latch node has a 4 µm MIM square. In the same scratch
bench at fast_hot no node of `lq_clkgen` now rises above 3.27 V or falls below −0.064 V.

## Stops in the devices bench at slow_cold

With the first sizing the devices bench at slow_cold stopped with "timestep too small" at
120.096 µs in its tone run and at 220.097 µs in its headroom run, each about 96 ns after a CLK
rising edge, where CLKD and the steering lines switch at that corner. An intermediate sizing
(PMOS 0.5 µm / 2.5 µm in the delay) stopped at 70.084 µs, 84 ns after a falling edge, again in
the CLKD burst. The final sizing above runs the whole bench at slow_cold (largest V_GS 2.454 V,
headroom 0.202 V, rail excursion 0.130 V running and 0.807 V parked at IIN, as with the earlier
cell). We did not find which device ran away, so the kicks on X1, X2 and the latch nodes are the
likely cause but not a proven one.

## U and V kicked by the phase edges

With the sizing above the devices bench at fast_hot still reads 3.3036 V of V_GS on the NMOS that
U drives in the P1DB inverter and 3.3266 V of V_GD on the NMOS of U, a few ns after CLK edges, and
V is the node farthest beyond the rails (0.105 V). Its headroom run stops at 60.007 µs, 7 ns after
the first CLK rising edge after init. In the NAND that makes P1B the device on U sits at the
output, so when P1B rises its channel rises with it and lifts U; the device on V in the NOR that
makes P2 does the same to V when P2 falls. Swapping the two stacks (CLKI and CLKN at the output,
U and V at the rail) kept U and V within 7 mV of the rails in a scratch clock bench at fast_hot,
but the whole-macro idd deck at tt then stopped at 120.083 µs, 83 ns after a CLK rising edge, in
the CLKD burst. The swap was not kept. It was tried again with the four-stage delay below, and it
stopped the slow_cold decks again. Wider drivers on U and V fixed the rating instead (below).

## Whole-macro stops at slow_cold: slow ramps into fast gates

With the two-stage delay the cell still stopped the macro at slow_cold. Each stage was a
long-channel inverter ramping a 15 µm MIM square over about 45 ns at that corner, read by an
ordinary inverter (D2 on X1, U and V on X2). The drive rail gives VDDC = 2.30 V at slow_cold, and
with the thresholds of the hv devices at −40 °C a fast gate there has both devices on over about
half a volt of its input.

| Deck, slow_cold (`signoff sim` at b0229fe) | Stop |
|---|---|
| gain, fs/12.5 record | 760.095 µs |
| gain, fs/6.25 record | 280.095 µs |
| startup, supply ramp record | 40.095 µs |

Each stop is 95 ns after a CLK edge. A scratch copy of the fs/6.25 record cut at 300 µs stops at
the same instant (about 160 s of CPU) and gives every node of `lq_clkgen` at the accepted points. The
last one is 94.995 ns after the rising edge at 280 µs, after a 4.7 ns step. X2 is falling through
1.18 V at 28 mV/ns, U and V have started to rise (54 and 34 mV), and nothing after them has moved.
The next step, in which U and V switch, P1B and P1DB fall and phase 1 begins, failed, and so did
every retry down to 6e-19 s.

To name the runaway, a scratch copy of the kit's lv and hv model cards with SWSOA = 1 and every
SOA limit at 3.4 V was loaded by the scratch deck alone. Note that the kit's bondpad library,
which every deck includes, silences these messages. A one-device deck printed 76 of them without
that include and none with it, so the scratch decks leave it out. In the last 48 Newton iterations
before the collapse, the first iterates past the rails are on P1B. The devices of the NAND and
inverter on P1B (G1NA, G1PA, G1PB, G1F, G2N, G2P) and the filter's S5 switches that P1B drives read
8.5 to 9.5 V. The following iterations throw A and X2 (D2 and D3 at 5.3 to 5.7 V), P1DB (S1P and
S2N at 7 to 8 V), P2DB (S4P and S4F at 24 and 58 V) and the midpoint G1M (G1H at 23.8 V). The
next one puts the init latch nodes at 1.6 kV, and every node of the macro follows to 1e10 V.
Iterates of the same kind appear and are recovered from at earlier edges of the run (P1B at
8.7 V, the drain of G3NA at 6.3 V). The slow ramp is what turns one of them into a stop. For about
20 ns while X2 crosses the window of U and V, both inverters and every gate after them sit in
their high-gain region together, and the time steps there are several ns long.

The delay is now four long-channel inverters driving one another directly, each on a 9 µm MIM
square (324 µm² in all, against 450 µm² before). A long-channel stage that reads a slow ramp is
itself slow, so the only fast gates that read a ramp are U and V. In the scratch runs at
slow_cold X4 crosses from 0.95 V to 1.45 V in 8 to 9 ns, where X2 took 22.5 ns. The first stage reads CLKB, so X4 has the polarity X2 had. Init
still holds the line in its CLK-low state. D1's PMOS returns to INITB, and D1F, an NMOS gated by
INIT, holds X1 low. The cell has 78 MOS.

## Four-stage delay: runs and figures

All figures are schematic, from `signoff sim` unless a scratch deck is named. Scratch decks are
copies of the `signoff sim` deck with the cell swapped in. The figures of this section are for the
four-stage delay with U and V still on 1 µm drivers; the next section has the cell as it is.

| Run, slow_cold | Result |
|---|---|
| scratch fs/6.25 gain record to 300 µs | runs, 153 s of CPU, 7624 accepted and 2584 rejected points |
| gain deck, both records (`signoff sim`) | runs, gain error 0.0040 dB at fs/12.5 and 0.00029 dB at fs/6.25, 1090 s of CPU |
| startup deck, both records (`signoff sim`) | runs, row met at 38.00 µs (values 23.33 and 38.00 µs), 229 s of CPU |

| Clock bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| non-overlap, ns | 84.57 | 103.39 | 70.55 |
| steering overlap, ns | 3.27 | 2.52 | 3.79 |

The same delay on 10.6 µm squares gave 112.8, 138.4 and 93.6 ns of non-overlap, and the 9 µm
squares bring it near the two-stage cell's figures. A scratch copy of the clock bench at fast_hot
that measures every node of the cell from 40 µs on finds X1, the only stage driven by a fast edge,
36 mV above VDDC (3.222 V) and 60 mV below VSS. U is the highest node after the latch node R2
(3.2285 V against 3.269 V, VDDC 3.186 V), and V the lowest after X1 (−47 mV).

The devices bench at fast_hot (824 s of CPU) runs every record through, where the two-stage cell
stopped its headroom run at 60.007 µs. It still misses the gate rating on U, as the two-stage
cell did: 3.3126 V of V_GS on S1N (gate U) and 3.3348 V of V_GD on UN (gate X4, drain U), 9 ns
after CLK falling edges, while V is 0.1035 V beyond VSS, the largest rail excursion of the macro.
Its headroom (0.0964 V on XSH.XM2) and devices_off (1) rows are missed in the filter, as before.

`make cost` at tt, run alone, gives 5.768 CPU-s a period for `lq_top` and 1.308 s for the filter
alone, a ratio of 4.41 (533 accepted and 166 rejected points a period). The cell before the
repair gave 6.360 and 1.350 s, a ratio of 4.71 (544 and 179 points), in a run just before.

## U and V held by wider drivers

U's PMOS and V's NMOS are now 3 µm wide instead of 1 µm, the side that holds each of them at the
rail while the phase line after it moves. In the scratch clock bench at fast_hot U now rises 2 mV
above VDDC and V falls to −15 mV, against 42 mV and −47 mV. The cell keeps 78 MOS.

| Run (`signoff sim` unless scratch, schematic) | Result |
|---|---|
| scratch fs/6.25 gain record to 300 µs, slow_cold | runs, 100 s of CPU, 8105 accepted and 2870 rejected points |
| gain, slow_cold, both records | runs, gain error 0.0042 dB at fs/12.5 and 0.00092 dB at fs/6.25, 1076 s of CPU |
| startup, slow_cold, both records | runs, row met at 38.03 µs (values 23.33 and 38.03 µs), 157 s of CPU |
| devices, fast_hot | V_GS 3.2796 V and V_GD 3.2789 V (both on the CLK shifter), rail excursion 0.1205 V (P2DB), 815 s of CPU |
| clock, tt, slow_cold, fast_hot | non-overlap 82.81, 102.38 and 68.47 ns, overlap 3.45, 2.52 and 4.02 ns |
| `make cost`, tt, run alone | `lq_top` 5.649 CPU-s a period, filter alone 1.219 s, ratio 4.63 (576 accepted and 189 rejected points a period) |
| planted fault short_steering_line, clock bench at tt | overlap −0.23 ns, so clock_overlap catches it |

No device of `lq_clkgen` is the largest on the devices bench any more. Its headroom (0.0964 V) and
devices_off (1) rows are still missed in the filter. The step, THD and idd decks, the devices
bench at slow_cold and the planted fault at the other corners were not run with this cell.

## Variants that stopped again

Two other changes were tried on top of the four-stage delay before the wider drivers. Both
stopped the slow_cold decks, so neither is in the cell.

U and V at the rail side of their stacks, with the midpoint holders gated by U and V, ran the
scratch fs/6.25 record to 300 µs at slow_cold (160 s of CPU, 7579 and 2478 points) and kept U and
V inside the rails in the scratch clock bench at fast_hot (3.1861 V with VDDC at 3.1861 V,
−26 mV), against 3.2285 V and −47 mV with the cell as it is. The devices bench at fast_hot then
read 3.2796 V of V_GS and 3.2789 V of V_GD (both on the CLK shifter, no device of `lq_clkgen`
higher) and 0.0946 V of rail excursion, in 1077 s of CPU. But at slow_cold the gain deck's
fs/6.25 record stopped at 1320.11 µs, 110 ns after a CLK edge (its fs/12.5 record ran through),
and the startup deck's supply ramp stopped at 10.75 µs. A 5 µm MIM square on U and V instead
moved them by only 6 mV, so the lift is the coupling current of a slow phase edge against the
driver of U rather than a fast kick.

Three ramp stages read by one small fast inverter (the old D2 again, now alone on the last ramp,
so U and V switch on its fast edge) stopped the gain deck at 190.103 and 110.103 µs (the scratch
record at 110.103 µs too) and the startup deck at 30.103 and 160.103 µs, each 103 ns after a CLK
edge, in the CLKD burst. A fast gate on a ramp is the hazard whatever it drives.

No stop remains in the decks run with the cell as it is, but the margin is not known. The steering
lines that rise through a 0.5 µm / 3 µm PMOS into the fast second inverter of each pair are the
same pattern as the old delay, and are the first suspect if a stop in the CLKD burst comes back.

## Seen on the way: cascode midpoints of the long-sink copiers above VDDA

The scratch slow_cold run that wrote filter nodes (three-stage variant, fs/6.25 record) has NJ5
and NJ11 of `lq_diff` in both first differentiators (XB1.XD1 and XB2.XD1, sink_l = 100) at 6.17 V
and 5.82 V at 16.8 to 17.0 µs, in accepted points, with VDDA at 3.0 V. These are the midpoints
between the 100 µm sinks and their cascodes, 7 µs after EN, while the bias lines start. The
devices bench judges from 40 µs on and does not see them. The same nodes printed SWSOA messages
(3.4 to 6.1 V) in converged Newton iterations of the two-stage cell's run. It is a filter fault,
not one of this cell, and it is not fixed here.
