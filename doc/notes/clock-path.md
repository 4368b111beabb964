# Clock path and whole-macro transients

## Level shifter

A cross-coupled `lq_lvlup` was built and checked, but it is not in the cell. With it in the
macro, the `static` bench's operating point at fast_hot failed ("timestep too small" in the
operating point, trouble at IIN) in a fresh-clone CI run, where the ratioed shifter gives
3.1851 V for parked_rating. The latch needs a defined state in the operating point before it
can go in. The design that was checked: a cross-coupled shifter. The input NMOS pair (4 µm / 0.6 µm) is driven by A and
by an inverter on VDDD, and pulls against two weak cross-coupled PMOS (0.5 µm / 1 µm). No node is
held by a µA-level load, and the shifter draws no static current (scratch deck, block alone). A keeper NMOS pulls N2 low
whenever N1 is high, and a MOS capacitor on N2 holds it back while VDDC ramps, so with VDDD absent
the latch rests with N1 high and Y low (EN reads off, the trim code reads 0).

The VDDD inverter uses sg13_hv devices at their shortest lengths. They are strong enough, so the
thin-oxide devices are not needed.

| Check (ss, -40 C, VDDC 2.35 V, VDDD 1.08 V, 20 fF load) | Result |
|---|---|
| Y high, A high | 2.35 V |
| Y low, A low | 0 V |
| Y rises after A | under 10 ns |
| Y falls after A | 12.7 ns |
| Y with VDDD and A at 0 | 0 V |
| Static current from VDDC | below 1 pA |

With lq_drvrail and both shifters (no clock generator), the clock bench runs to the end at tt with
second-order gear and the project's options.

## Clock generator: first rewrite

A first rewrite of `lq_clkgen` was simulated but is not in the cell yet. It uses one delay for
everything: CLKB drives 500 kΩ of rhigh into 0.2 pF of MIM, and a Schmitt trigger turns the ramp
into CLKD. Phase 1 is CLK and CLKD, phase 2 is neither, and each steering pair changes over at the
CLKD edge through a cross-coupled NAND pair that reads back its own outputs (make before break).
The init timer keeps its 0.2 µA ramp and ends in a Schmitt trigger. It has 122 MOS, every gate a
two-input NAND or NOR, so no stack is taller than two.

With VDDC from an ideal source it runs at slow_cold with the project's options: 190 ns of
non-overlap, 1.8 ns of steering overlap and 190 ns of switch-off lead, and 56 µs of init. The
delay has to come down and the overlap go up, but the function is right.

With lq_drvrail it stops with "timestep too small", at tt and slow_cold, always at a
regenerative event that falls inside a long time step: a Schmitt trigger flipping on the slow RC
ramp (20.11 µs at tt, 113 ns after the first CLK edge) or the init Schmitt at the end of init.
These are the runs that showed it (scratch decks from the clock bench, tt unless noted):

| Variant | Result |
|---|---|
| as drawn, gear 2 | stops at 20.11 µs |
| maximum step 10 ns | stops at 70.12 µs |
| maximum step 5 ns | stops at 55.49 µs (tt), 40.22 µs (slow_cold) |
| VDDC ideal, slow_cold | runs, with or without a maximum step |
| clock generator driven by ideal CLK and EN, lq_drvrail | stops at 160 µs |
| shifters alone on lq_drvrail | runs |
| 100 fF on every stack midpoint, maximum step 5 ns | stops at 110 µs (tt and slow_cold) |
| 100 fF on every stack midpoint, maximum step 2 ns | runs, 538 s of CPU for 230 µs (23 s a period) |

A scratch copy of the kit's hv model cards with SWSOA = 1 and 6 V limits shows where Newton goes:
the midpoint of the NAND that makes PH1N (both series NMOS off, so the node is held only by its
5 fF) reaches 80 V in ordinary iterates that still converge, and in the failing step every node
of the clock generator, the shifters and the rail follows to 1e6 V and beyond. A two-high stack
therefore still leaves a floating node whenever both of its devices are off, and the soft rail
lets a bad iterate move every PMOS well at once.

## Next steps

The clock generator has to lose its floating nodes: logic in which every node is driven at every
instant (transmission-gate multiplexers with a pull-down, or inverters only), and fewer gates
toggling at each CLK edge. The drive rail is the other half. The clock deck runs whenever VDDC is
stiff, and a few ohms at the edges is what the earlier runs asked for.
