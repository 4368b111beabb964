# Design of the signal path

## Scale and bias

The first cut runs at internal scale k = 0.5: the input buffer halves the signal, the output
buffer doubles it. At k = 0.5 the signal path needs about 83 µA against the 160 µA limit, and
the input-referred noise estimate (5 nA rms budget) still leaves the 40 dB range; k = 0.75 or 1
stays available if the model's noise estimate asks for it.

Each differentiator is biased at twice its input node's step peak (m = 0.5), taken from the
architecture's node swings at k = 0.5:

| Node | Step peak per µA in | Peak at k = 0.5 | Bias I_B |
|---|---|---|---|
| sec1 s1 | 3.51 | 1.76 µA | 3.5 µA |
| sec1 s2 | 2.00 | 1.00 µA | 2.0 µA |
| sec2 s1 | 1.92 | 0.96 µA | 2.0 µA |
| sec2 s2 | 3.39 | 1.70 µA | 3.4 µA |

The y readers run at m = 0.5 too, which sets the unit current of each section's mirrors
(0.25 µA in sec1, 1/3 µA in sec2, four units a reader). Both buffers run at m = 0.3.

Every PMOS that carries signal sits at V_ov ≈ 0.28 V (W/L ≈ I/0.75 µA at tt) under a cascode
at about 0.1 V. NMOS sinks run at W/L = 0.1 per µA (V_ov ≈ 0.5 V for matching). A ratio of sinks
is always a count of identical units, because the hv NMOS current does not scale with width at
small widths.

The devices that carry DC to IOUT are sized for the offset budget, each from its own current and
its gain to IOUT, so their area grows with both. These are the buffers, the S/H copier with its
x to y output, each section's y reader with its y to next units and each section's D1 output
pair. The device table and the mismatch figures behind it are in the offset budget page; its
root sum of squares is 21 nA at IOUT against 25 nA. The D1 output pair of a section is built
from two units a device (copier M5, output copy M11 and their J sinks), and `lq_diff` takes the
unit lengths as parameters (copier_l, sink_l), so one cell serves D1 and D2. sec1's D1 copier
gate is then about 11 pF, which puts its node at about 0.4 µs. Every unit on a section's y gate
is sized with the reader, because the coefficient ratios need identical units. Those units add
about 19 pF to the reader's 18 pF MIM, which keeps the reader well below the copier (see Sections
and signs). The inverting mirror's units stay at L = 3 µm, since they carry no DC to the output.

## Differentiator

`lq_diff` gives out(n) = in(n−1) − in(n). The input node always holds one diode:

- Phase 2: the memory M1 is a diode on the input node and samples I_B − in(n). The copier's
  drain is steered to a dump, a replica of the diode node, so its held current does not load
  the node.
- Phase 1: M1 holds; the copier M5 is the diode on the node and takes I_B + in(n−1) − in(n),
  which M11 repeats at the output.

The copier's drain joins the input node when phase 1 starts, together with its gate switch, and
leaves it just after phase 2 has started, once M1 is a diode again. The steering pairs always close
one switch before opening the other. Gate switches are 0.3/0.5 µm PMOS with half-size dummies on
the complementary phase; with 0.5 pF of memory gate per µA of bias the switch charge leaves a
gain error near 0.04 % (one cell, tt, scratch testbench with ideal phases).

The S/H is the same cell with its input switched: it reaches M1 only in phase 2 and goes to the
dump in phase 1, so the copier gives +in(n−1) through the next phase 1 and holds it in phase 2.

## Sections and signs

Every mirror and copier stage inverts, and the differentiator's direct path is −1. So y to s1
(+b1) takes two stages: the reader and an inverting mirror. y to s2 (−b2) and y to the next
section take one. sec2 therefore receives −y1, and the output buffer receives −y2 and inverts
once more. With the inverting input buffer the DC gain from IIN to IOUT is +1.

In phase 1 y feeds back on itself through two loops that share the y reader. The reader's
gate carries a MIM capacitor (110 µm × 110 µm, about 18 pF, in each section) and the gates of
every unit on y, about 37 pF in all, which makes it the dominant pole of both loops. The D1
copier nodes, at about 0.4 µs since the offset sizing, the D2 copier nodes at about 70 ns and the
inverting mirror at about 20 ns are faster. Both loops also pass D1's copier gate, where the
copier's own diode loop adds to them, so the margin seen from that gate depends on how far the
reader's pole sits below the copier's. With the 18 pF MIM the least margin there is 54.2°
(fast_hot), and 70° or more at the y breaks (stab bench, `signoff sim` at each corner).

## Headroom

With phase 1 frozen at DC inputs of +1 µA and −1 µA, every signal-path device of lq_filter
other than the switches stays in saturation with at least 0.1 V of V_DS − V_DSAT at the two
corners where headroom is tightest. These are schematic figures from scratch operating points
of lq_filter alone, with the memories' gates held at the values of a 15-cycle transient and
ideal bias lines set to what lq_bias gives at each corner. Phase 2 was not checked this way.

| Corner | Least margin | Device | Input |
|---|---|---|---|
| slow_cold | 0.104 V | sec1's y to s2 units (coefficient mirror) | +1 µA |
| fast_hot | 0.112 V | sec1's inverting-mirror cascode | +1 µA |

At slow_cold the main devices are the tightest and the cascodes keep more than 0.4 V, while at
fast_hot the two are within a few millivolts of each other, so the lines cannot move much
either way. The next headroom gain has to come from lower V_ov in the coefficient units.

## Clock phases

All switches are PMOS: their nodes sit near VDDA − 1 V, where an NMOS switch would barely turn
on. A switch is on when its phase signal's complement (P1B, P2B, P1DB, P2DB) is low. When EN is
low every phase output is parked high, so every switch is off and no switch gate sits at VSS
beside a node near VDDA.

After enable, the clock generator holds an init phase in which every switch is closed, until the
second CLK falling edge after EN (40 µs after EN in the clock bench at 50 kHz). Each memory is then a diode on its own node and starts from the state that the input
and the settled bias lines set, instead of from whatever it held. Leaving init still kicks IOUT
by about 200 nA, and the filter rings out from that with its slowest pole pair, decaying by
about 0.87 a cycle (doc/notes/trim-first-read.md).

## Bias lines

lq_bias drives VBN from a 4 µA PMOS mirror into a cascoded replica of four J units, and VBNC,
VBPC and VBPM with 2 µA each. Each PMOS cascode line comes from a replica of the stack it
biases, at that stack's own current densities. VBPC serves the memories, copiers and buffers
(main devices at 0.75 µA a square, cascodes at 0.125 µA a square) and VBPM the coefficient
mirrors (cascodes at 0.25 µA a square). In each replica a diode at the cascodes' density sits
under a long device at about a fifth of the main devices' density, whose gate is on the line
too. That device works in triode, and its V_SD is where the main devices' drains will sit,
about 0.37 V at tt. The lines therefore follow the threshold and the mobility of the devices
they bias, over the corners, instead of the threshold alone. The reference's cascode, which
holds the enable switch's drain at a safe voltage while parked, has its gate on VBPM. So no
line is referred to VDDC, a rail that can only source, while the macro runs.

With EN low lq_bias parks VBN at VSS and the three cascode lines at VDDC. Every PMOS mirror
whose gate floats towards VDDA when the reference stops (the VBN mirror in lq_bias, the trim
DAC's 50 nA unit) reaches its low node through a PMOS cascode on VBPC, so in the parked state no
gate sees more than VDDC (doc/notes/parked-gate-stress.md). The reference diode PG is then held
at VDDA by a few-nA leak, and the nodes between two off devices are switched to VDDC, so no node
of lq_bias is left without a path while parked. VBNC and VBPC carry 8.4 pF of MIM decoupling
each, which holds the switch edges' kicks on them under 1 % (doc/notes/bias-line-kick.md). VBPM
gets 3 pF, because the mirrors do not switch.

The offset sizing put about 23,000 µm² of J gate on VBN, roughly 70 pF by estimate, and the
4 µA that drives the line now sets the start-up time. In the biasstart testbench at tt the lines
settle within 1 % 29.1 µs after the supply ramp and 25.6 µs after EN (VBN in both cases), against
20.4 µs and 8.4 µs with the first cut's sinks.
