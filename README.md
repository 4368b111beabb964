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

This stop rebuilt the offset path, the trim DAC, the parked input and the trim bench, and tried
a lean clock generator that was not kept (below). The present design has not had a complete
fresh-clone run yet. The table gives the figures that stand, every one from the schematic, with
the run that made it:

- A: the fresh-clone `.ci/run` at 7c3651c, with the lean clock generator (since taken out) and
  the drive rail's always-on 40 µm bleed; figures of blocks that are unchanged since.
- B: the fresh-clone `.ci/run` at b2e5a5b, with the 161-MOS clock generator and the always-on
  40 µm bleed, stopped before its step, gain and THD decks finished (their 45 and 90 minute
  limits were too short for a shared machine and are now raised).
- C: `signoff sim` runs of the present cells.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| clock_nonoverlap | ≥ 50 ns | 101.1 | 123.6 | 87.1 | C |
| clock_overlap | ≥ 0.5 ns | 1.61 | 2.07 | 1.35 | C |
| idd | ≤ 160 µA | 107.7 | | | B |
| loop_pm (both loops, ±1 µA) | ≥ 45° | 59.0 to 73.1 | 59.5 to 74.1 | 58.4 to 72.4 | B |
| startup (from the ramp, from EN) | ≤ 50 µs | 26.6, 40.6 | 23.5, 38.0 | 62.7, 53.0 (pending) | B |
| filter_function (50, 25 kHz) | 12.12 to 12.62 | 12.38, 12.37 | 12.37, 12.37 | 12.42, 12.44 | A |
| filter_settle | ≤ 40 cycles | 21 | 21 | 21 | A |
| filter_tail | ≤ 5 nA | 0.450, 0.443 | 0.462, 0.464 | 0.383, 0.371 | A |
| filter_loop_pm | ≥ 45° | 58.4 to 77.2 | 58.9 to 77.4 | 57.9 to 75.3 | A |
| filter_loop_gain_sec1, _sec2 | 4.5 to 5.0, 3.5 to 4.0 | 4.748, 3.749 | 4.749, 3.750 | 4.737, 3.743 | A |
| bias_startup | ≤ 50 µs | 25.3, 29.2 | 23.2, 28.0 | 27.5, 30.6 | A |
| offset_untrimmed, _trimmed, _held | as locked, 16 samples | not measured: every first read fails its settling check (pending) | | | B |
| function, step_settle, step_tail, dc_gain, gain_fo, gain_2fo, thd | as locked | not measured on the present design | | | |
| device_vgs, device_vgd, rail_excursion, headroom, devices_off | as locked | not measured on the present design; with the lean generator (A) 3.223 V, 3.245 V, 0.101 V, 0.0954 V and 1 at fast_hot | | | A |
| dr, model_match, logic_*, flow_* | as locked | not built | | | |

On the 97723a2 cells, before this stop's changes, the same rows read fs/fo 12.366 to 12.377,
settling 21 cycles, gain errors within 0.03 dB and THD −69.7 to −75.5 dBc at the three corners
(the README of that run). With the lean generator (A) the gain errors at tt and fast_hot were
+0.021 and +0.015 dB at fs/12.5 and +0.064 and +0.065 dB at fs/6.25.

Figures of other runs, all schematic:

| Figure | Value | Run |
|---|---|---|
| cost a 50 kHz period at tt, `make cost` before this work | lq_top 15.37 CPU-s, lq_filter alone 1.80 s, ratio 8.5 (786 + 300 points a period against 249 + 51) | `make cost` at b715f7e, 161-MOS clock generator, old DAC |
| the same with the lean clock generator (not taken) | lq_top 7.19 CPU-s, filter alone 1.48 s, ratio 4.9 (544 + 183 points a period) | `make cost` after the merge at 8f723b8 |
| idd deck at tt, lean DAC and 161-MOS clock generator | 10.5 CPU-s a period against 12.1 s with the old DAC, side by side | `signoff sim` before the merge of the DAC work |
| offset spread of lq_filter alone, 8 samples, 40 cycles, tt | σ 15.1 nA (mean −15.7 nA), against σ 162.8 nA before the resizing | `make offset-spread` |
| offset budget, root sum of squares at IOUT | 21.0 nA against 25 nA (computed from the kit's mismatch coefficients) | `doc/offset_budget.py` |
| trim DAC, LSB and 7→8 DNL | 10.016, 9.892 and 10.122 nA (tt, slow_cold, fast_hot), DNL within 0.0031 LSB, settled to 1 nA within 5.4 µs; 9.897 nA at tt with the resized bias lines | `trimdac` bench before the merge of the DAC work, and at tt after it |
| parked input with ±1 µA tone and DC, EN low | IIN 3.04 to 3.13 V (fast_hot), 2.22 to 2.31 V (slow_cold); input gates within 0.78 V | scratch parked decks, with the always-on 40 µm bleed of that time |

What the runs show:

- The lean clock generator (76 MOS, a shared two-stage delay, init from four latches ending on
  the second CLK falling edge after EN) halved the macro's cost and ran the start-up ramp at
  every corner before the other changes were merged (8f723b8), but with the resized DC path and the parked hold the whole
  macro stopped at slow_cold 94 to 96 ns after CLK edges, so the 161-MOS cell stays
  (doc/notes/clock-path.md, doc/notes/lean-clkgen.md).
- With the 161-MOS cell init ends on the first CLK falling edge after EN, before the grown J
  gate lines settle, and the filter rings out from a kick of up to about 1.2 µA with its
  slowest pole pair (0.87 a cycle). The step, gain and THD records therefore start 50 cycles
  after the clock, and the trim bench's first read at 30 cycles fails its settling check in
  every sample, so the offset rows are not measured (doc/notes/trim-first-read.md).
- `make crossings` and `make sine300` were not run on the present cells.

## Getting started

The machine needs ngspice (with libngspice), the IHP SG13G2 kit under `$PDK_ROOT`, make, Python 3
and the sign-off command `signoff`, which this project does not contain and cannot run without.
`signoff run` judges every bench against the specification's limits; its last line is the
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

Set-up and the main simulation (the step response at the typical corner, about an hour of CPU):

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

The whole macro costs about 10.5 s of CPU per 50 kHz clock period at tt with the project's
settings (gear 2, reltol 1e-4, KLU) and the 161-MOS clock generator, against about 1.5 to 1.8 s
for the filter alone with ideal phases. `make cost` runs both side by side for the same 20
cycles and prints CPU seconds, accepted and rejected points a period and their ratio. The plan's
budget is a ratio of 2. Each CLK edge costs a few hundred accepted time points, most of them in
the clock generator's burst of gates and at the 1 ns corners of the CLK source
(doc/notes/clock-path.md).

| Run | Cycles | CPU time |
|---|---|---|
| `make cost` at b715f7e, lq_top / lq_filter alone, tt | 20 | 15.37 / 1.80 s a period, ratio 8.5 |
| `make cost` with the lean clock generator (not taken), tt | 20 | 7.19 / 1.48 s a period, ratio 4.9 |
| trim bench, one sample to its failed first read, tt | 30 | about 4 to 7 CPU-min |
| idd deck at tt, 32 periods, in run B | 32 | 853 s of analysis (the machine shared by 16 processes) |
| `.ci/run` on a fresh clone, empty HOME, 8 cores, at 7c3651c (lean generator; most slow_cold decks stopped early) | | 232 CPU-min (user, `/usr/bin/time`), 35 min wall |

A run of the present design needs about 730 CPU-minutes by the decks' own costs, against the
4 CPU-hour budget (`ci_time` in `signoff/pending`): step, gain and THD about 2 × 131, 2 × 76 and
2 × 151 periods a corner at 10 to 15 s a period, the 16 trim samples to their first read, and
the devices bench. Sign-off runs decks and command benches side by side, so a deck can get
about half a core, and the long decks' time limits are twice their CPU time.
