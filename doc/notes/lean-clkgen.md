# Lean clock generator: failures on the way

These notes are on the 76-MOS generator of commit 8f723b8 (reverted at d7ceab4). It is not the cell in
`cells/`, because the whole macro with it stopped at slow_cold (doc/notes/clock-path.md).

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
third of the gate area or less, on 15 µm MIM squares that keep the non-overlap at 60.8 ns at
fast_hot.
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

## U and V kicked by the phase edges, not fixed

With the sizing above the devices bench at fast_hot still reads 3.3036 V of V_GS on the NMOS that
U drives in the P1DB inverter and 3.3266 V of V_GD on the NMOS of U, a few ns after CLK edges, and
V is the node farthest beyond the rails (0.105 V). Its headroom run stops at 60.007 µs, 7 ns after
the first CLK rising edge after init. In the NAND that makes P1B the device on U sits at the
output, so when P1B rises its channel rises with it and lifts U; the device on V in the NOR that
makes P2 does the same to V when P2 falls. Swapping the two stacks (CLKI and CLKN at the output,
U and V at the rail) kept U and V within 7 mV of the rails in a scratch clock bench at fast_hot,
but the whole-macro idd deck at tt then stopped at 120.083 µs, 83 ns after a CLK rising edge, in
the CLKD burst. The swap was not kept, and the gate rating at fast_hot is still missed by 27 mV.
