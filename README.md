# lattice-quarter

lattice-quarter is a clock-tuned fourth-order Butterworth lowpass in switched-current form, a
hard macro for a microcontroller's sensor input channel on IHP SG13G2 (sg13_hv MOS, VDDA 3.0 to
3.6 V, −40 to 85 °C). Its −3 dB point tracks the clock at fs/fo = 12.37, so 4.04 kHz at a 50 kHz
clock and 2.02 kHz at 25 kHz. A 5-bit sign-magnitude trim DAC at the output cancels the offset
in production, so the held output current suits the MCU's ADC.

The filter is the differentiator-based SI lowpass of "Switched Current Micropower 4th Order
Lowpass/Highpass Filter" (Part II, Chapter 6), with the specification's quantized response
(D = 1 − z⁻¹):

    H = (1 − D + 0.25 D²)/(1 + 2.50 D + 2.25 D²) · (1 − D + 0.25 D²)/(1 + 0.50 D + 3.25 D²)

built as a transposed signal-flow graph whose coefficients are counts of 0.25 unit transistors.

## Block diagram

```
          VDDD domain                     VDDC drive rail (lq_drvrail)
 CLK ──► lq_lvlup ──► lq_clkgen ──► P1 P1B P1D P1DB P2 P2B P2D P2DB (all switches PMOS)
 EN  ──► lq_lvlup ──┬────────────► lq_bias ──► VBN VBNC VBPC VBPM
 TRIM4 ► lq_lvlup ──┤
 TRIM3..0 ──────────┴────────────► lq_trimdac ───────────────────────────────┐
                                                                             ▼
 IIN ─► lq_inbuf ─► lq_sh ─► [ sec1: lq_diff ×2 + lq_coef1 ] ─► [ sec2: lq_diff ×2 + lq_coef2 ] ─► lq_outbuf ─► IOUT
        k = 0.5     S/H       lq_biquad1                          lq_biquad2                       1/k = 2
```

Phase 1 (CLK high) is the settling phase: the S/H output, both sections and the output buffer
are transparent and every differentiator's copier tracks. In phase 2 the copiers hold, every
memory samples its copier's input, the S/H samples IIN and IOUT is held. Benches read IOUT
0.45 T after the CLK falling edge.

## Ports of lq_top

| Port | Direction | Domain | Level | Function |
|---|---|---|---|---|
| VDDA | supply | analog | 3.0 to 3.6 V | analog supply |
| VDDD | supply | core | 1.08 to 1.32 V | level-shifter inputs |
| VSS | supply | | 0 V | the only ground |
| IIN | in | analog | about VDDA − 0.9 V, VDDC with EN low | signal current, ±1 µA peak, positive into the pin |
| IOUT | out | analog | VMID ± 0.46 V | held output current, positive out of the pin |
| IBIAS | in | analog | about 1.1 V | 1 µA reference, sunk by the macro |
| CLK | in | VDDD | logic | 25 to 50 kHz, 50 % duty |
| EN | in | VDDD | logic, static | low: bias off, phases parked, IOUT high-impedance |
| TRIM4..TRIM0 | in | VDDD | logic, static | TRIM4 = 1 sinks; TRIM3..0 × 10 nA, read at VDDD levels by the DAC's switches |

## Results

The whole macro simulates at every corner: `lq_top`, every analog block as transistors, with the
real clock generator, shifters, drive rail, bias and trim DAC. The figures below are schematic
figures from the fresh-clone `.ci/run` at 97723a2 (`signoff run`, each bench at the corners its
rows name), except where a row says otherwise. That run ended SIGNOFF OPEN with 21 of 34 items
passed.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| function_tt, function (fs/fo, 50 and 25 kHz) | 12.12 to 12.62 | 12.3667, 12.3664 | 12.3658, 12.3656 | 12.3764, 12.3766 | lq_top, step deck |
| step_settle | ≤ 40 cycles | 21, 21 | 21, 21 | 21, 21 | same |
| step_tail | ≤ 5 nA p-p | 0.469, 0.477 | 0.468, 0.468 | 0.450, 0.449 | same |
| gain_fo (fs/12.5) | ±0.5 dB | +0.0077 dB | +0.0065 dB | −0.0171 dB | lq_top, gain deck |
| gain_2fo (fs/6.25) | ±1 dB | −0.0032 dB | −0.0042 dB | −0.0266 dB | same |
| thd (±0.5 µA) | ≤ −40 dBc | −75.5 dBc | −74.4 dBc | −69.7 dBc | lq_top, thd deck |
| thd_full (±1 µA, stretch) | ≤ −46 dBc | −72.4 dBc | −73.7 dBc | −65.8 dBc | same |
| idd | ≤ 160 µA | 101.68 µA | | | lq_top, idd deck |
| loop_pm | ≥ 45° | 55.2° | 57.8° | 51.5° | lq_top, stab deck |
| startup | ≤ 50 µs | 24.79 µs from the ramp, 7.97 µs from EN | stops in the ramp (10.46 µs) | stops in the ramp (6.03 µs) | lq_top, start-up deck |
| device_vgs, device_vgd | ≤ 3.3 V at fast_hot | | | 3.292 V, 3.289 V | lq_top, devices deck |
| rail_excursion (own) | ≤ 0.3 V | | 0.130 V running, 0.807 V parked (IIN) | 0.109 V running, 0.563 V parked (IIN) | same |
| headroom | ≥ 0.1 V | | 0.202 V | −0.037 V (S/H memory cascode at −1 µA) | same |
| parked_rating (own) | ≤ 3.3 V at fast_hot | | | 3.186 V | static operating points |
| clock_nonoverlap (own) | ≥ 50 ns | 101.2 ns | 123.6 ns | 87.1 ns | drive rail, shifters, clock generator |
| clock_overlap (own) | ≥ 0.5 ns | 1.61 ns | 2.07 ns | 1.35 ns | same |
| bias_startup | ≤ 50 µs | 20.42, 8.43 µs | 20.24, 8.29 µs | 20.47, 8.26 µs | lq_bias, drive rail and EN shifter into lq_filter |
| offset_untrimmed, _trimmed, _held | as locked, 16 samples | each sample cut off after 1 minute | | | lq_top, trim bench |
| dr, model_match, logic_*, flow_* | as locked | not built | | | |

The block rows (filter_function, filter_settle, filter_tail, filter_loop_pm and the loop gains)
passed in the same run on `lq_filter` with ideal phases: fs/fo 12.356 to 12.369 at tt and 12.322
at fast_hot, least loop margin 50.8°.

What the runs show:

- The step, gain, THD, stab and devices decks now run through at every corner. The stops of the
  earlier runs fell 0.3 to 3 ns into an edge of the CLK or EN source, where ngspice lengthened its
  step across the shifter's switching; each 10 ns edge is now typed as ten 1 ns segments
  (doc/notes/transient-convergence.md). The start-up deck's supply ramp still stops at
  slow_cold and fast_hot, while the clock generator's gates pass their thresholds with VDDC.
- The shifters are cross-coupled and draw no static current; idd fell from 102.85 µA to
  101.68 µA at tt.
- The block testbench drives `lq_filter` with ideal phases with 10 ns edges
  (`benches/filter_step.sp`). Its fs/fo is 12.356 to 12.369 at tt against 12.366 for the macro
  with the real phases, so the phase edges move fs/fo by about 0.01 at tt; at fast_hot the block
  bench reads 12.322 and the macro 12.376. The gain error of `lq_top` at fs/12.5 is +0.008 dB at
  tt and −0.017 dB at fast_hot.
- At the end of init the share leaves TC at mid-rail for one cycle at fast_hot, and the Schmitt
  trigger then draws 26 µA from VDDC (doc/notes/clock-path.md). This is why the start-up row's
  enable figure at fast_hot reads about 61 µs (scratch reading of the CI run's record; the row
  has no value at that corner because the ramp case stopped).
- With EN low and the sensor still driving ±1 µA, IIN has no path and sits on a junction below
  VSS (doc/notes/parked-input.md).
- `make sine300` (300 cycles of a ±1 µA, 1 kHz sine, all three corners side by side, run while
  the CI run above shared the machine): tt 300 of 300 cycles (4335 s of CPU), fast_hot 300 of 300
  (3917 s). At slow_cold the run reached its 90-minute limit without a stop after 4296 s of CPU,
  so its cycle count is unknown; the target's summary printed 0 for every corner because its
  parser expected spaces around `=`, which is fixed.

## Getting started

The machine needs ngspice (with libngspice), the IHP SG13G2 kit under `$PDK_ROOT`, make, Python 3
and the sign-off command `signoff`, which this project does not contain and cannot run without.
`signoff run` judges every bench against the specification's limits; its last line is the
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

Set-up and the main simulation (the step response at the typical corner):

    python3 -m pip install numpy scipy pytest && make sim BENCH=step CORNER=tt

All tests (pytest, then `signoff run` on every configuration, then the pending list):

    make test

`.ci/run` does both on a fresh machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; `coef_units.py` types out `lq_coef1` and `lq_coef2`, `clkgen_gates.py` types out `lq_clkgen` |
| benches/ | `fixture.sp` (sensor, clock, bias, ADC load, pins), one deck a row, the block decks, `crossings.toml` (the corners of `make crossings`); `clock_pwl.py` and `trimdac_codes.py` type out their `.inc` files |
| lq/ | Python: quantized response, measurements, trim search, ngspice driver, command benches (devices, stab, trim), `cost.py` |
| tests/ | pytest; `tests/cases/` holds inputs written for the tests, `tests/faults/` the planted faults |
| signoff/ | `lattice_quarter.toml`, the locked limits and `pending` |
| doc/ | design review, design notes, the offset budget (`offset_budget.py` types out `offset-budget.md`), bench notes and failure notes |

The make targets beside `test` and `sim` are benchmarks and design aids, run outside CI:
`cost` (the macro beside the filter alone), `offset-spread` (8 mismatch samples of the filter
alone), `sine300` (300 cycles at each corner) and `crossings` (the block benches at the
crossings of the ranges).

## CI time

The whole macro costs about 14 s of CPU per 50 kHz clock period at tt with the project's
settings (gear 2, reltol 1e-4, KLU), against about 1 s for the filter alone with ideal phases
(idd deck, 640 µs from the parked operating point: 451 s at tt in a `signoff sim` run, 697 s in
the CI run below, where eight decks shared the machine). With Sparse 1.3 slow_cold cost several
times as much, all of it in the matrix factorisation (854 s against 77 s with KLU for the same
120 µs, same time points). Each CLK edge costs about 350 accepted time points, set mostly by the
clock generator's burst of gates; a cheaper variant is described in doc/notes/clock-path.md.
Single cheaper settings (reltol 3e-4, trapezoidal, trtol 20) each save about a quarter, and
pairs of them stop after the EN edge (doc/notes/transient-convergence.md).

| Run | Cycles | CPU time |
|---|---|---|
| idd, tt (whole macro, from the parked operating point) | 32 | 451 s |
| step, one corner (two records at 50 and 25 kHz) | 2 × 111 | about 45 min each in the `.ci/run` at 97723a2 |
| thd, one corner (two records of 131 cycles) | 2 × 131 | about 60 min each in the same run |
| clock, one corner | 11.5 | 34 to 50 s |
| `make sine300`, tt and fast_hot, beside the CI run | 300 | 4335 s and 3917 s |
| `.ci/run` on a fresh clone, empty HOME, 8 cores, at commit e414050 | | 484 CPU-min (user, `/usr/bin/time`), 86 min wall |
| `.ci/run` on a fresh clone, empty HOME, 8 cores, at commit 97723a2 (every deck but the start-up ramp runs through) | | 565 CPU-min (user, `/usr/bin/time`), 96 min wall |

The run at 97723a2 is over the 4 CPU-hour budget (`ci_time` in `signoff/pending`). The step and
THD decks at three corners take about 315 of its 565 CPU-minutes. The 16 trim samples are cut
off after 1 minute each, because a sample costs some 50 CPU-minutes at this cost a cycle; the
offset rows need reads an order of magnitude cheaper.

