# Loop stability bench (stab)

The bench `stab` measures the loop gain of every small-signal feedback loop of the macro with
phase 1 frozen, and prints its phase margin for the `loop_pm` row (45° minimum). In phase 1 every
differentiator is transparent, so each section's y feeds back on itself without a delay
(Architecture and budgets, section 1). Both of a section's loops, b1 through the inverting mirror
and D1's copier and b2 through D2's copier and D1's copier, start at the y reader, so one break at
the reader measures both together. Every copier is also a diode through its closed gate switch,
and D1's copier gate lies in both section loops as well as in its own, so each copier gets a break
between its drain and its gate switch. The deck also breaks the cascoded VBN replica in lq_bias.

## Frozen state

A phase-1 state is an operating point only once every memory gate (M1 of each lq_diff and of the
S/H, net `G1`) has a defined voltage, because these gates float while they hold. We get the held
voltages from the circuit itself and then pin them:

1. A transient of 16 clock cycles at 50 kHz on lq_top with the sensor at the DC input (+1 µA,
   then −1 µA) and the real clock generator. The supplies are on from t = 0 and the run starts
   parked (EN low), with the sensor ramped from zero. It ends 0.45 T after the last rising CLK
   edge, late in phase 1, where each `G1` holds the value sampled at the end of the preceding
   phase 2, charge injection included. `wrnodev` writes every node voltage of that last point.
2. The deck is loaded again with `stab_top`, the copy of the macro with every break, in place of
   lq_top, and with those voltages as nodesets. `alter` gives EN and CLK their high levels and the
   sensor its DC input as DC values, and ties each `G1` to its held voltage through a resistor of
   1 MΩ at DC and 1e12 Ω in the AC sweep (ngspice's `ac=` resistance). During the transient the
   same resistor is 1e20 Ω, so it does not load the gate. A resistor of 1 kΩ keeps the clock
   generator's init node lifted, because a held clock never ends the init phase.
3. Each `ac` finds its operating point by Newton's method from the nodesets, that is from the
   transient's last point with the gates pinned. ngspice starts an operating point from zero
   otherwise, also right after a transient, and from zero neither gmin stepping, source stepping
   nor its transient fallback found the frozen point at slow_cold and fast_hot.

The transient runs lq_top itself because the probes' 0 V sources more than double the Newton
iterations of each time point (6.8 against 3.3 a point over the first 80 µs at tt). The command
bench `lq.stab_bench` runs these steps on `benches/stab.sp`, which holds the fixture only, and
prints the figures below.

Sixteen cycles leave the step response within a few percent of its final value. That moves the
frozen branch currents by a few percent and the phase margin by about a degree.

Note that at a DC input each differentiator's output is zero, so its copier carries exactly its
bias I_B in the frozen state. What the ±1 µA states move are the memories (0.5 and 1.5 of I_B), the
y readers (1 µA ± 0.5 µA in sec1, 1.33 µA ± 0.5 µA in sec2), the inverting mirrors and every
coefficient branch. The y reader is the dominant pole of the section loops, so the state with the
larger reader current has the higher unity-gain frequency and the smaller margin: +1 µA for sec1
and −1 µA for sec2, whose y has the opposite sign. The same states are the worst ones at each D1
copier's gate.

## Breaks and probe

`benches/stab_sections.py` types out `benches/stab_sections.sp` from the cells: copies of lq_top,
lq_bias, lq_filter, lq_sh, lq_biquad1, lq_biquad2, lq_diff and lq_outbuf, renamed `stab_*`, in
which one terminal of the listed instances moves to a new node. `make` writes the file again
whenever a cell changes, and a test fails when the committed file is out of date.

| loop | instance path | break | new node | expected DC loop gain |
|---|---|---|---|---|
| sec1 | xtop.xf.xb1 | y and lq_coef1's Y port (the reader and every unit on y) | B side | b1 + b2 = 4.75 |
| sec2 | xtop.xf.xb2 | y and lq_coef2's Y port | B side | b1 + b2 = 3.75 |
| sh_copier | xtop.xf.xsh | the copier's drain D5 and its gate switch XS5 | B side | large |
| sec1_d1_copier, sec1_d2_copier | xtop.xf.xb1.xd1, .xd2 | D5 and XS5 | B side | large |
| sec2_d1_copier, sec2_d2_copier | xtop.xf.xb2.xd1, .xd2 | D5 and XS5 | B side | large |
| outbuf_copier | xtop.xf.xob | the copier's drain IN and its gate switch XS | B side | large |
| bias | xtop.xbi | the drains of XPNC and XKB and the VBN line | A side | large |

Side A is where the loop's signal returns, side B the side that reads it. The probe is
Middlebrook's double injection at the break. Inside the copied cell, a 0 V source `VP<tag>` from
B to A carries the voltage injection, and a 0 A source `IP<tag>` into A the current injection;
the tag is Y, C or V, so the sources of sec1's D1 break are `v.xtop.xf.xb1.xd1.vpc` and
`i.xtop.xf.xb1.xd1.ipc`. Two AC sweeps (100 Hz to 1 GHz, 20 points a decade) give

    Tv = −v(A)/v(B)              with VP at 1 V AC
    Ti = i_A/i_B = (1 − j)/j     with IP at 1 A AC, j the current from A into B through VP

and the loop gain is T = (Tv·Ti − 1)/(Tv + Ti + 2), which accounts for the loading on both sides of
the break and for reverse transmission through it. With VP at 1 V, v(A) = v(B) − 1, so the bench
reads the new node only. A positive real T at low frequency is negative feedback. A sign error
in a section (review finding R1) shows up as a negative `dc_loop_gain`, and a break in the wrong
place as a gain other than 4.75 or 3.75. A copier's own loop has a DC gain of thousands, set by the
cascoded drain node.

Each `ac` runs its own operating point, so the bench runs 36 of them (9 loops, 2 injections,
2 inputs), a few seconds in all against the transients' minutes.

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

- The cascoded diodes without a switch (the y readers, the inverting mirrors, the input buffer's
  diode) are local two-node loops. Their dominant pole is the diode's gate node and their second
  pole the cascode's source node, tens of femtofarads at a transconductance of several µS, far
  above the unity-gain frequency set by the gate node. The y reader's own loop stays closed on
  the B side of the section break and is part of what that measurement sees.
- lq_drvrail is a PMOS diode with a bleed and its decoupling, with no regulation loop.
- The cross-coupled NOR pair of lq_clkgen is regenerative by design (it makes the non-overlap) and
  has no small-signal margin. lq_lvlup is a ratioed stage with no loop.

## Results

Phase margin, unity-gain frequency and the real part of T at 100 Hz (`signoff sim` of the bench
at each corner on the cells with the 18 pF reader MIM, schematic):

| loop | input | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| sec1 | +1 µA | 71.4°, 184 kHz, 4.749 | 72.9°, 201 kHz, 4.750 | 70.0°, 173 kHz, 4.744 |
| sec1 | −1 µA | 82.1°, 106 kHz, 4.748 | 83.0°, 115 kHz, 4.749 | 81.1°, 100 kHz, 4.740 |
| sec2 | +1 µA | 83.6°, 122 kHz, 3.749 | 84.6°, 132 kHz, 3.750 | 82.5°, 115 kHz, 3.744 |
| sec2 | −1 µA | 75.0°, 184 kHz, 3.749 | 76.4°, 201 kHz, 3.750 | 73.5°, 173 kHz, 3.746 |
| sh_copier | +1 µA | 84.6°, 180 kHz, 241 | 84.5°, 209 kHz, 95 | 84.8°, 159 kHz, 754 |
| sh_copier | −1 µA | 84.2°, 290 kHz, 177 | 84.1°, 336 kHz, 103 | 84.3°, 257 kHz, 742 |
| sec1_d1_copier | +1 µA | 55.4°, 466 kHz, 7,182 | 56.5°, 535 kHz, 3,529 | 54.2°, 415 kHz, 11,372 |
| sec1_d1_copier | −1 µA | 66.4°, 443 kHz, 7,221 | 67.0°, 513 kHz, 3,511 | 65.5°, 393 kHz, 11,319 |
| sec1_d2_copier | +1 µA | 80.9°, 2.25 MHz, 17,698 | 80.0°, 2.59 MHz, 20,541 | 81.4°, 2.00 MHz, 4,790 |
| sec1_d2_copier | −1 µA | 80.5°, 2.26 MHz, 17,497 | 79.7°, 2.61 MHz, 21,692 | 81.0°, 2.01 MHz, 4,725 |
| sec2_d1_copier | +1 µA | 64.3°, 450 kHz, 7,313 | 65.1°, 520 kHz, 4,063 | 63.4°, 399 kHz, 8,416 |
| sec2_d1_copier | −1 µA | 55.5°, 465 kHz, 7,411 | 56.5°, 534 kHz, 4,112 | 54.3°, 415 kHz, 8,118 |
| sec2_d2_copier | +1 µA | 80.7°, 2.30 MHz, 33,291 | 79.6°, 2.66 MHz, 42,051 | 81.3°, 2.04 MHz, 8,694 |
| sec2_d2_copier | −1 µA | 80.9°, 2.34 MHz, 34,933 | 79.8°, 2.70 MHz, 41,146 | 81.6°, 2.07 MHz, 9,296 |
| outbuf_copier | +1 µA | 83.8°, 291 kHz, 150 | 83.7°, 337 kHz, 72 | 83.9°, 258 kHz, 701 |
| outbuf_copier | −1 µA | 84.0°, 234 kHz, 170 | 83.8°, 271 kHz, 62 | 84.1°, 206 kHz, 742 |
| bias | +1 µA | 90.0°, 59 kHz, 31 | 90.0°, 66 kHz, 33 | 90.0°, 53 kHz, 34 |
| bias | −1 µA | 90.0°, 59 kHz, 31 | 90.0°, 66 kHz, 33 | 90.0°, 53 kHz, 34 |

Every section's DC loop gain matches b1 + b2, so the signs and the breaks are right. The least
margin is at D1's copier gate, 54.2° at fast_hot, in sec1 at +1 µA and in sec2 at −1 µA, the
states where the section's reader carries more current. The copier's own loop passes its
section's loops there, so its margin follows the distance between the reader's pole and the
copier's (failure note "Phase margin at D1's copier gate"). The D2 copiers, whose gates carry
only their own loop and the b2 branch, keep about 80°. The VBN replica is a single pole on the
VBN line, whose gate load is every J sink of the macro. The bench took 425 to 486 CPU-s a
corner.

## The same loops on lq_filter alone (filterstab)

`benches/filter_stab.sp` makes the two section breaks in `stab_filter` with the clock phases and
bias lines of `benches/filter_step.sp` (ideal sources at the block's pins). Its 16-cycle
transient starts from the operating point; the frozen state is an ordinary operating point,
since no clock generator is in the deck, with the phase-1 lines started at their phase-1 levels.
Besides `dc_loop_gain`, `ugf_hz` and `pm_deg` it prints `sec1_dc_loop_gain` and
`sec2_dc_loop_gain`, which the project rows `filter_loop_gain_sec1` (4.5 to 5.0) and
`filter_loop_gain_sec2` (3.5 to 4.0) hold near b1 + b2, so a break that leaves one branch open
behind it fails. `filter_loop_pm` holds every margin to 45°.

At the three corners (`signoff sim` of filterstab, schematic), margins over both sections and
both inputs:

| corner | DC loop gain sec1, sec2 | unity gain | margin |
|---|---|---|---|
| tt | 4.748 to 4.749, 3.749 | 93 to 177 kHz | 71.1° to 87.0° |
| slow_cold | 4.749 to 4.750, 3.750 | 100 to 193 kHz | 72.5° to 86.1° |
| fast_hot | 4.737 to 4.744, 3.743 to 3.746 | 89 to 165 kHz | 69.7° to 84.9° |
