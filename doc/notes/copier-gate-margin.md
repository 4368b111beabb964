# Phase margin at D1's copier gate

## What was seen

With a break between the drain and the gate switch of each copier, the stab bench read 44.06° at
sec1's D1 copier at +1 µA and 44.86° at sec2's D1 copier at −1 µA (tt, `signoff sim`, schematic),
against the 45° minimum of `loop_pm`. Every other loop kept 54° or more, and the breaks at y read
58.7° and more in the same frozen states. Until then the bench broke each section only at y, and
left every copier out as a local loop through its closed gate switch.

## Cause

D1's copier gate is where the copier's own diode loop and both loops of its section meet (y, the
reader, the coefficient units, s1, the copier's drain, the gate switch, the gate, M11 and back to
y). Seen from that gate the loop gain is the copier's own g_m/(sC), plus the section's b1 + b2 =
4.75 (3.75 in sec2) rolled off by the y reader's pole. The offset sizing gave sec1's D1 copier a
gate of about 11 pF, so its pole came close to the reader's, and the section's roll-off took most
of the copier's margin near its crossover of about 0.49 MHz. The margin is least at the extreme where the
reader carries more current, +1 µA for sec1 and −1 µA for sec2.

## Attempts

Three changes were tried on lq_filter alone with the same breaks (scratch copy of the filterstab
deck, tt), where the unchanged cells read 43.7° for sec1 D1 at +1 µA and 46.7° for sec2 D1 at −1 µA:

| Change | sec1 D1, +1 µA | sec2 D1, −1 µA | sec1 at y, +1 µA |
|---|---|---|---|
| reader MIM 60 µm to 110 µm a side (5.4 to 18.2 pF) | 55.1° | 57.3° | 71.1° |
| D1 copier and memory length 18 µm to 13 µm (half the gate area) | 57.4° | 60.3° | 69.0° |
| MIM 85 µm and D1 length 15 µm | 56.8° | 59.2° | 70.8° |

The shorter copiers would raise the D1 output pairs' share of the offset budget by about 38 %
each, and the root sum of squares from 21.0 nA to about 24 nA against 25 nA, while the offset rows
are still open. The larger MIM leaves every DC-path device and the init balance of lq_diff as
they were.

## Fix

Both readers' MIM grew to 110 µm × 110 µm (about 18 pF), so the reader's pole sits further below
the copier's. The stab bench then read 55.4° at tt, 56.5° at slow_cold and 54.2° at fast_hot as
its least margin, the breaks at y 70° or more, and every DC loop gain as before (`signoff sim`,
each corner, schematic). The transient also moved to lq_top itself, since the probes' sources
doubled its Newton iterations; the bench took 448 CPU-s at tt against 1,023 s.

## What the fix moved

Two whole-macro transients that stop at IIN moved with the larger MIM. In the fresh-clone run at
ac49e9b the held transient of trim sample 11 at 85 °C stops 32.9 µs after its start, where the
same sample on the 5.4 pF cells ran through (standalone trim bench with that run's header). The
start-up deck's supply ramp now runs through at tt (30.1 µs) and stops at fast_hot (5.43 µs),
where the 5.4 pF cells stopped at tt (run D) and read 30.9 µs at fast_hot (`signoff sim` of the
deck at fast_hot on both cells). slow_cold stops in both. Neither row had a figure before or after, and
the runaway at IIN is still open in the pending list.
