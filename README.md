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

Every figure below is from the schematic. Run E is the fresh-clone `.ci/run` at ac49e9b (empty
HOME, 8 cores), on the cells of the last commit; the later commits change documents, the
pending list and a comment line of the stab benches' netlist only. Other runs are named in the table.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| function_tt, function (50, 25 kHz) | 12.12 to 12.62 | 12.374, 12.376 | 12.374, 12.374 | 12.374, 12.376 | E |
| step_settle | ≤ 40 cycles | 21 | 21 | 21 | E |
| step_tail (50, 25 kHz) | ≤ 5 nA | 0.465, 0.469 | 0.467, 0.468 | 0.452, 0.460 | E |
| dc_gain (50, 25 kHz) | 0.97 to 1.03 | 1.0000, 1.0002 | 1.0001, 1.0003 | 0.9976, 0.9977 | E |
| gain_fo | ±0.5 dB | +0.0032 | +0.0049 | −0.0212 | E |
| gain_2fo | ±1.0 dB | −0.015 | −0.0065 | −0.024 | E |
| thd | ≤ −40 dBc | −80.5 | −81.8 | −73.6 | E |
| thd_full (stretch) | ≤ −46 dBc | −73.5 | −74.2 | −67.7 | E |
| clock_nonoverlap | ≥ 50 ns | 82.8 | 102.4 | 68.5 | E |
| clock_overlap | ≥ 0.5 ns | 3.45 | 2.52 | 4.02 | E |
| idd | ≤ 160 µA | 110.7 | | | E |
| loop_pm (every loop and copier gate, ±1 µA) | ≥ 45° | 55.4 to 90.0 | 56.5 to 90.0 | 54.2 to 90.0 | E |
| startup (from the ramp, from EN) | ≤ 50 µs | 30.1, 16.4 | ramp stopped at 10.82 µs (pending) | ramp stopped at 5.43 µs (pending) | E |
| device_vgs, device_vgd | ≤ 3.3 V | | | 3.2796, 3.2789 | E |
| rail_excursion | ≤ 0.3 V | | 0.1304 | 0.1204 | E |
| headroom | ≥ 0.1 V | | 0.1043 | 0.1106 | E |
| devices_off | ≤ 0 | | 0 | 0 | E |
| offset_untrimmed, _trimmed, _held (16 samples, tt) | as locked | 13 samples run through: untrimmed −55.5 to −2.2 nA (mean −19.6 nA, σ 16.8 nA); trimmed −5.0 to +2.8 nA; held −12.0 to +9.6 nA. Samples 3 and 14 fail the parked operating point and sample 11's 85 °C held transient stops (pending) | | | E |
| filter_function | 12.12 to 12.62 | 12.380 to 12.382 | 12.370 to 12.376 | 12.403 to 12.405 | E |
| filter_settle | ≤ 40 cycles | 21 | 21 | 21 | E |
| filter_tail | ≤ 5 nA | 0.455 to 0.457 | 0.398 to 0.464 | 0.409 to 0.416 | E |
| filter_loop_pm | ≥ 45° | 71.1 to 87.0 | 72.5 to 86.1 | 69.7 to 84.9 | E |
| filter_loop_gain_sec1, _sec2 | 4.5 to 5.0, 3.5 to 4.0 | 4.748, 3.749 | 4.749, 3.750 | 4.737, 3.743 | E |
| bias_startup (from EN, from the ramp) | ≤ 50 µs | 16.8, 20.7 | 15.7, 20.3 | 18.2, 21.1 | E |
| dr, model_match, logic_*, flow_* | as locked | not built | | | |

Figures of other runs, all schematic:

| Figure | Value | Run |
|---|---|---|
| cost a 50 kHz period at tt, `make cost` | lq_top 5.65 CPU-s, lq_filter alone 1.22 s, ratio 4.6 (576 + 189 points a period) | `make cost` on the repaired lean clock generator, run alone, before the readers' 18 pF MIM |
| the macro with the readers' 18 pF MIM against 5.4 pF, tt | 9.78 against 10.16 CPU-s a period, 576 + 189 and 577 + 190 points a period | two `costtop` runs side by side on a loaded machine |
| the same before this work | lq_top 15.37 CPU-s, lq_filter alone 1.80 s, ratio 8.5 | `make cost` at b715f7e, 161-MOS clock generator, old DAC |
| the macro with ideal phases in place of lq_clkgen, tt | about 5.6 CPU-s a period against 8.9 s with the clock generator, one run after the other on a shared machine | scratch copies of the `costtop` deck |
| kick at IOUT when init ends, whole macro, tt, nominal, zero input | 19.6 nA, windows at cycles 17 to 20 and 25 to 28 0.9 nA apart (165 nA and 9.7 nA before) | scratch run of the macro, 64 cycles, on the cells before the readers' 18 pF MIM |
| kick at IOUT, lq_filter alone with ideal phases, tt | 13.5 nA nominal (14.3 nA before the readers' 18 pF MIM) | `signoff sim` of the `filterkick` design aid |
| offset spread of lq_filter alone, 8 samples, 40 cycles, tt | σ 19.05 nA, mean −10.4 nA (σ 19.0 nA before the readers' 18 pF MIM, 20.6 nA before the memory sinks' change, 162.8 nA before the resizing) | `make offset-spread` |
| offset budget, root sum of squares at IOUT | 21.0 nA against 25 nA (computed from the kit's mismatch coefficients) | `doc/offset_budget.py` |
| trim DAC, LSB and 7→8 DNL | 10.016, 9.892 and 10.122 nA (tt, slow_cold, fast_hot), DNL within 0.0031 LSB, settled to 1 nA within 5.4 µs | `trimdac` bench before the merge of the DAC work |

What the runs show:

- The stab bench breaks the gate switch of every copier as well as each section at y. The least
  margin, 54.2° at fast_hot, is at D1's copier gate, which both section loops pass (failure note
  "Phase margin at D1's copier gate").
- With the held read 40 cycles after the supply step, 13 of the 16 trim samples ran through in
  run E, and all 13 lie inside the offset rows' limits. Samples 3 and 14 fail the parked
  operating point at t = 0, as in run D, and sample 11's held transient at 85 °C stops 32.9 µs
  after its start with "timestep too small" at IIN. On the cells with the readers' MIM at 5.4 pF
  sample 11 runs through (`signoff/pending`).
- The start-up deck's supply ramp stops at slow_cold (10.82 µs) and fast_hot (5.43 µs) in run E,
  with trouble at IIN, and tt reads 30.1 and 16.4 µs. Which corners stop moves with small changes
  of the circuit (`startup` in `signoff/pending`).
- `make crossings` and `make sine300` were not run on the present cells.

## Getting started

The machine needs ngspice (with libngspice), the IHP SG13G2 kit under `$PDK_ROOT`, make, Python 3
and the sign-off command `signoff`, which this project does not contain and cannot run without.
`signoff run` judges every bench against the specification's limits; its last line is the
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

Set-up and the main simulation (the step response at the typical corner, about half an hour of CPU):

    python3 -m pip install numpy scipy pytest && make sim BENCH=step CORNER=tt

All tests (pytest, then `signoff run` on every configuration, then the pending list):

    make test

`.ci/run` does both on a fresh machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; `coef_units.py` types out `lq_coef1` and `lq_coef2`, `clkgen_gates.py` types out `lq_clkgen` |
| benches/ | `fixture.sp` (sensor, clock, bias, ADC load, pins), one deck a row, the block decks, `crossings.toml` (the corners of `make crossings`); `clock_pwl.py` and `trimdac_codes.py` type out their `.inc` files, `stab_sections.py` the stab benches' copies of the cells with every loop break |
| lq/ | Python: quantized response, measurements, trim search, ngspice driver, command benches (devices, stab, trim), `cost.py` |
| tests/ | pytest; `tests/cases/` holds inputs written for the tests, `tests/faults/` the planted faults |
| signoff/ | `lattice_quarter.toml`, the locked limits and `pending` |
| doc/ | design review, design notes, the offset budget (`offset_budget.py` types out `offset-budget.md`), bench notes and failure notes |

The make targets beside `test` and `sim` are benchmarks and design aids, run outside CI:
`cost` (the macro beside the filter alone), `offset-spread` (8 mismatch samples of the filter
alone), `sine300` (300 cycles at each corner) and `crossings` (the block benches at the
crossings of the ranges).

## CI time

The whole macro costs 5.65 CPU-s per 50 kHz clock period at tt in `make cost` run alone, and
about 6 to 8 s under the load of a sign-off run, against 1.22 s for the filter alone with ideal
phases (ratio 4.6 against the plan's 2; `cost_ratio` in `signoff/pending`). `make cost` runs both
side by side for the same 20 cycles and prints CPU seconds, accepted and rejected points a period
and their ratio. Each CLK edge costs a few hundred accepted time points; a run with ideal phases
in place of the clock generator still took about 5.6 s a period, most of it in the CLK shifter's
flip at each edge.

| Run | Periods | CPU time |
|---|---|---|
| `make cost`, lq_top / lq_filter alone, tt | 20 | 5.65 / 1.22 s a period, ratio 4.6 |
| `.ci/run` on a fresh clone at ac49e9b (run E), empty HOME, 8 cores | not counted | 784 CPU-min (user, `/usr/bin/time`), 103 min wall |
| `.ci/run` on a fresh clone at 3d6d5f6 (run D), the held read 30 cycles after the supply step | about 5,300 | 635 CPU-min, 84 min wall |
| one trim sample that runs through (trim search and two held transients), run E | about 215 | about 29 to 31 min (process times seen during the run) |
| step deck, both clock rates, tt | 220 | 2,531 s (`signoff sim` beside 5 to 7 other runs) |
| THD deck, tt | 101 | 2,219 s (the same) |
| gain deck, tt | 132 | 1,577 s (the same) |
| stab bench, a corner | 2 × 16 and 36 AC sweeps | 425 to 486 s (`signoff sim`, three corners at once) |

The records: the step lands in cycle 30 and runs 80 more at each clock rate, the gain records
start at cycle 40 and the THD records at cycle 50, and a trim sample reads first after 40 cycles
and again 40 cycles after the supply step. Run E took about 13.1 CPU-hours against the 4 CPU-hour
budget (`ci_time` in `signoff/pending`) and 103 minutes of wall time against CI's two hours. It
ran 13 trim samples through where run D ran 3, and those samples took about half of its CPU time.

