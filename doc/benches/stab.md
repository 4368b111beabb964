# Loop stability bench (stab)

The bench `stab` measures the loop gain of every small-signal feedback loop of the macro with
phase 1 frozen, and prints its phase margin for the `loop_pm` row (45° minimum). In phase 1 every
differentiator is transparent, so each section's y feeds back on itself without a delay
(Architecture and budgets, section 1). Both of a section's loops, b1 through the inverting mirror
and D1's copier and b2 through D2's copier and D1's copier, start at the y reader, so one break at
the reader measures both together. The deck also breaks the cascoded VBN replica in lq_bias, the
one loop outside the signal path whose second pole is not trivially far away.

## Frozen state

A phase-1 state is an operating point only once every memory gate (M1 of each lq_diff and of the
S/H, net `G1`) has a defined voltage, because these gates float while they hold. We get the held
voltages from the circuit itself and then pin them:

1. A transient of 16 clock cycles at 50 kHz with the sensor at the DC input (+1 µA, then −1 µA) and
   the real clock generator. The supplies are on from t = 0 and the run starts parked (EN low),
   with the sensor ramped from zero. It ends 0.45 T after the last rising CLK edge, late in
   phase 1, where each `G1` holds the value sampled at the end of the preceding phase 2, charge
   injection included. `wrnodev` writes every node voltage of that last point.
2. The deck is loaded again with those voltages as nodesets. `alter` gives EN and CLK their high
   levels and the sensor its DC input as DC values, and ties each `G1` to its held voltage through
   a resistor of 1 MΩ at DC and 1e12 Ω in the AC sweep (ngspice's `ac=` resistance). During the
   transient the same resistor is 1e20 Ω, so it does not load the gate. A resistor of 1 kΩ keeps
   the clock generator's init node lifted, because a held clock never ends the init phase.
3. Each `ac` finds its operating point by Newton's method from the nodesets, that is from the
   transient's last point with the gates pinned. ngspice starts an operating point from zero
   otherwise, also right after a transient, and from zero neither gmin stepping, source stepping
   nor its transient fallback found the frozen point at slow_cold and fast_hot once the input pin
   had its parked switch.

The command bench `lq.stab_bench` runs these steps on `benches/stab.sp`, which holds the circuit
only, and prints the figures below.

Sixteen cycles leave the step response within a few percent of its final value. That moves the
frozen branch currents by a few percent and the phase margin by about a degree.

Note that at a DC input each differentiator's output is zero, so its copier carries exactly its
bias I_B in the frozen state. What the ±1 µA states move are the memories (0.5 and 1.5 of I_B), the
y readers (1 µA ± 0.5 µA in sec1, 1.33 µA ± 0.5 µA in sec2), the inverting mirrors and every
coefficient branch. The y reader is the dominant pole of both loops, so the state with the larger
reader current has the higher unity-gain frequency and the smaller margin: +1 µA for sec1 and
−1 µA for sec2, whose y has the opposite sign. A copier moves away from I_B only in a transient.
Frozen one sample after a full-scale step (−1 µA to +1 µA and back, the S/H holding the new input
and the differentiators the old state), the margins came within about 2° of the DC states at tt.

## Breaks and probe

Each loop k is opened once, between net `A<k>` (the side the loop's signal returns to) and net
`B<k>` (the side that reads it). The bench's own copies of the biquads, filter, macro and bias in
`benches/stab_sections.sp` bring both nets out. They match lq_biquad1, lq_biquad2, lq_filter,
lq_top and lq_bias except for the break, and must be kept in step with them.

| loop | `A` | `B` | expected DC loop gain |
|---|---|---|---|
| 1, sec1 | Y: x and D1's output | YR: lq_coef1's Y port, the reader and every mirror on y | b1 + b2 = 4.75 |
| 2, sec2 | Y: x (sec1's y) and D1's output | YR: lq_coef2's Y port | b1 + b2 = 3.75 |
| 3, bias | VBNR: drains of the 4 µA PMOS sources and of the replica's cascode | VBN: the replica's gates and the whole VBN line | large |

The probe is Middlebrook's double injection at one point. A 0 V source `VP<k>` from `B` to `A`
carries the voltage injection, and a 0 A source `IP<k>` into `A` the current injection. Two AC
sweeps (100 Hz to 1 GHz, 20 points a decade) give

    Tv = −v(A)/v(B)              with VP at 1 V AC
    Ti = i_A/i_B = (1 − j)/j     with IP at 1 A AC, j the current from A into B through VP

and the loop gain is T = (Tv·Ti − 1)/(Tv + Ti + 2), which accounts for the loading on both sides of
the break and for reverse transmission through it. A positive real T at low
frequency is negative feedback. A sign error in the loop (review finding R1) shows up as a negative
`dc_loop_gain`, and a break in the wrong place as a gain other than 4.75 or 3.75.

Each `ac` runs its own operating point, so the bench runs 12 of them (3 loops, 2 injections,
2 inputs).

## Figures

For each loop and input the bench prints a label line, `loop <name> at <input> A`, and then:

| figure | meaning |
|---|---|
| `dc_loop_gain` | real part of T at 100 Hz |
| `ugf_hz` | first frequency where \|T\| falls through 1 |
| `pm_deg` | 180° plus the phase of T at `ugf_hz`, judged against 45° |

The bench also prints the held gate voltages for each input (`vh0` for the S/H, `vh11`, `vh12`
for sec1 D1 and D2, `vh21`, `vh22` for sec2), which no row judges. A measurement that fails, an
ngspice error or a transient that stops short of its end makes the bench exit with a nonzero
status. ngspice's output goes to `stab_ngspice.log` in the run folder.

## Loops not broken here

- Every cascoded diode (the y readers, the inverting mirrors, the buffers' inputs, a copier through
  its closed gate switch) is a local two-node loop. Its dominant pole is the diode's gate node and
  its second pole the cascode's source node, tens of femtofarads at a transconductance of several
  µS, far above the unity-gain frequency set by the gate node. The y reader's own loop stays closed
  on the `B` side of the section break and is part of what that measurement sees.
- lq_drvrail is a PMOS diode with a bleed and its decoupling, with no regulation loop.
- The cross-coupled NOR pair of lq_clkgen is regenerative by design (it makes the non-overlap) and
  has no small-signal margin. lq_lvlup is a ratioed stage with no loop.

## Results

The deck has not produced figures yet. Its transient stops with "timestep too small" like every
transient of the whole macro (see the note "Whole-macro transients that stop with timestep too
small"), and the hard power-on of step 3 stops the same way. The figures below come from a scratch
variant of the deck, with the same breaks, probes and sweeps, in which

- the phases are ideal sources at the drive rail's level (P1, P1D high and P2 low in the frozen
  state), while the drive rail, the bias and the whole filter are the real cells,
- the held voltages come from alternating phase-1 and phase-2 operating points (20 pairs, copier
  gates held in phase 2 and memory gates in phase 1) in place of the transient, which settles the
  filter at the DC input the way the clock does, less the switch charge,
- the frozen operating point is found by Newton's method.

Replacing the AC hold resistance of 1e12 Ω by 1e9 Ω or 1e11 Ω changed no margin or unity-gain
frequency in the fourth digit. Phase margin, unity-gain frequency and the real part of T at 100 Hz:

| loop | input | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| sec1 | +1 µA | 55.6°, 1.14 MHz, 4.748 | 55.3°, 1.31 MHz, 4.749 | 55.3°, 1.02 MHz, 4.743 |
| sec1 | −1 µA | 76.1°, 0.64 MHz, 4.747 | 76.3°, 0.73 MHz, 4.749 | 75.8°, 0.58 MHz, 4.737 |
| sec2 | +1 µA | 59.6°, 0.99 MHz, 3.749 | 58.3°, 1.16 MHz, 3.749 | 60.1°, 0.88 MHz, 3.743 |
| sec2 | −1 µA | 44.1°, 1.40 MHz, 3.749 | 43.5°, 1.60 MHz, 3.749 | 44.1°, 1.25 MHz, 3.745 |
| bias | either | 89.8°, 254 kHz, 1257 | 89.8°, 285 kHz, 1360 | 89.8°, 228 kHz, 1131 |

Every DC loop gain matches b1 + b2, so the signs and the break are right. sec2 misses the 45°
minimum at −1 µA at all three corners. Its loop is mostly b2 (3.25 of 3.75), which passes through
two copiers. By hand estimate each copier's pole is its own gate node through the closed switch,
near g_m/C_gs of an 8 µm long PMOS, about 2 to 3 MHz whatever its bias, so at a unity-gain frequency
of 1.4 MHz the two of them take most of the margin. With lq_coef2's reader capacitor at 60 µm × 60
µm (5.4 pF, as in sec1) in place of 50 µm × 50 µm, sec2's margin at −1 µA becomes 55.7° at tt (1.09
MHz), 54.9° at slow_cold and 55.9° at fast_hot. The reader's time constant then rises to about 0.6
µs by hand estimate, still inside the 1 µs budget.

## The same loops on lq_filter alone (filterstab)

`benches/filter_stab.sp` makes the same two section breaks in `stab_filter` with the clock
phases and bias lines of `benches/filter_step.sp` (ideal sources at the block's pins), so it runs
while the macro deck does not. Its 16-cycle transient starts from the operating point; the frozen
state is an ordinary operating point, since no clock generator is in the deck, with the phase-1
lines started at their phase-1 levels. Besides `dc_loop_gain`, `ugf_hz` and `pm_deg` it prints
`sec1_dc_loop_gain` and `sec2_dc_loop_gain`, which the project rows `filter_loop_gain_sec1`
(4.5 to 5.0) and `filter_loop_gain_sec2` (3.5 to 4.0) hold near b1 + b2, so a break that leaves
one branch open behind it fails. `filter_loop_pm` holds every margin to 45°.

At tt (`signoff sim signoff/lattice_quarter.toml filterstab --corner tt`, schematic):

| loop | input | DC loop gain | unity gain | margin |
|---|---|---|---|---|
| sec1 | +1 µA | 4.748 | 1.10 MHz | 54.4° |
| sec2 | +1 µA | 3.748 | 0.58 MHz | 76.5° |
| sec1 | −1 µA | 4.747 | 0.57 MHz | 77.6° |
| sec2 | −1 µA | 3.749 | 1.00 MHz | 57.8° |
