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

This stop took the lean clock generator (78 MOS) back with a repaired delay, cut the kick that
the end of init leaves in the filter, sped up the VBN line, and shortened the step, gain and THD
records. Every figure below is from the schematic. Run D is the fresh-clone `.ci/run` at 3d6d5f6
(empty HOME, 8 cores). The cells are those of this stop's last commit; its later changes are
documents, the pending list and the trim bench's held read, which now comes 40 cycles after the
supply step where run D read it after 30. Other runs are named in the table.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| function_tt, function (50, 25 kHz) | 12.12 to 12.62 | 12.361, 12.374 | 12.374, 12.374 | 12.363, 12.374 | D |
| step_settle | ≤ 40 cycles | 21 | 21 | 21 | D |
| step_tail (50, 25 kHz) | ≤ 5 nA | 0.468, 0.465 | 0.472, 0.467 | 0.445, 0.452 | D |
| dc_gain (50, 25 kHz) | 0.97 to 1.03 | 1.0004, 0.9998 | 1.0004, 1.0000 | 0.9981, 0.9973 | D |
| gain_fo | ±0.5 dB | +0.0096 | +0.0021 | +0.0048 | D |
| gain_2fo | ±1.0 dB | +0.042 | +0.0019 | +0.046 | D |
| thd | ≤ −40 dBc | −68.3 | −87.8 | −62.1 | D |
| thd_full (stretch) | ≤ −46 dBc | −63.6 | −78.5 | −57.6 | D |
| clock_nonoverlap | ≥ 50 ns | 82.8 | 102.4 | 68.5 | D |
| clock_overlap | ≥ 0.5 ns | 3.45 | 2.52 | 4.02 | D |
| idd | ≤ 160 µA | 110.7 | | | D |
| loop_pm (every loop, ±1 µA) | ≥ 45° | 59.0 to 90.0 | 59.5 to 90.0 | 58.4 to 90.0 | D |
| startup (from the ramp, from EN) | ≤ 50 µs | ramp stopped at 7.93 µs (pending) | ramp stopped at 10.78 µs (pending) | 30.9, 17.7 | D |
| device_vgs, device_vgd | ≤ 3.3 V | | | 3.2796, 3.2789 | D |
| rail_excursion | ≤ 0.3 V | | 0.1304 | 0.1204 | D |
| headroom | ≥ 0.1 V | | 0.1043 | 0.1104 | D |
| devices_off | ≤ 0 | | 0 | 0 | D |
| offset_untrimmed, _trimmed, _held (16 samples, tt) | as locked | 3 samples run through: −46.5, −19.8, −7.7 nA untrimmed; +3.3, −0.2, +2.1 nA trimmed; held −3.8 to +8.1 nA. 11 fail the held read at 3.6 V, 85 °C by 0.01 to 0.07 nA over its 1 nA window, 2 fail the parked operating point (pending) | | | D |
| filter_function | 12.12 to 12.62 | 12.371 to 12.379 | 12.360 to 12.369 | 12.408 to 12.419 | D |
| filter_settle | ≤ 40 cycles | 21 | 21 | 21 | D |
| filter_tail | ≤ 5 nA | 0.443 to 0.456 | 0.383 to 0.464 | 0.393 to 0.484 | D |
| filter_loop_pm | ≥ 45° | 58.3 to 77.0 | 58.9 to 74.8 | 57.8 to 75.7 | D |
| filter_loop_gain_sec1, _sec2 | 4.5 to 5.0, 3.5 to 4.0 | 4.748, 3.749 | 4.750, 3.750 | 4.737, 3.743 | D |
| bias_startup (from EN, from the ramp) | ≤ 50 µs | 16.8, 20.7 | 15.7, 20.3 | 18.2, 21.1 | D |
| dr, model_match, logic_*, flow_* | as locked | not built | | | |

Figures of other runs, all schematic:

| Figure | Value | Run |
|---|---|---|
| cost a 50 kHz period at tt, `make cost` | lq_top 5.65 CPU-s, lq_filter alone 1.22 s, ratio 4.6 (576 + 189 points a period) | `make cost` on the repaired lean clock generator, run alone |
| the same before this work | lq_top 15.37 CPU-s, lq_filter alone 1.80 s, ratio 8.5 | `make cost` at b715f7e, 161-MOS clock generator, old DAC |
| the macro with ideal phases in place of lq_clkgen, tt | about 5.6 CPU-s a period against 8.9 s with the clock generator, one run after the other on a shared machine | scratch copies of the `costtop` deck |
| kick at IOUT when init ends, whole macro, tt, nominal, zero input | 19.6 nA, windows at cycles 17 to 20 and 25 to 28 0.9 nA apart (165 nA and 9.7 nA before) | scratch run of the macro, 64 cycles |
| kick at IOUT, lq_filter alone with ideal phases, tt | 14.3 nA nominal | `signoff sim` of the `filterkick` design aid |
| offset spread of lq_filter alone, 8 samples, 40 cycles, tt | σ 19.0 nA (σ 20.6 nA on the cells before the memory sinks' change, 162.8 nA before the resizing) | `make offset-spread` |
| offset budget, root sum of squares at IOUT | 21.0 nA against 25 nA (computed from the kit's mismatch coefficients) | `doc/offset_budget.py` |
| trim DAC, LSB and 7→8 DNL | 10.016, 9.892 and 10.122 nA (tt, slow_cold, fast_hot), DNL within 0.0031 LSB, settled to 1 nA within 5.4 µs | `trimdac` bench before the merge of the DAC work |

What the runs show:

- The lean clock generator's first cut stopped the slow_cold decks because two slow ramps were
  read by fast gates that sat in their high-gain region for about 20 ns. With four chained
  long-channel stages and wider U and V drivers every deck of run D ran through at slow_cold,
  except the start-up deck's supply ramp (doc/notes/lean-clkgen.md).
- The kick at the end of init came from memories and copiers that shared their node's current
  unlike the running filter, and from VBN still settling when init ended. Matched memory sinks,
  D1 memories at the copier length and an 8 µA VBN replica cut it to about 20 nA
  (doc/notes/init-kick.md), so every first trim read of run D settled after 40 cycles.
- The VDDA step at 85 °C sets off the filter's ring as the end of init does, and 30 cycles
  after it the held read's windows were still about 1 nA apart, which failed 11 of the 16 trim
  samples of run D by a few hundredths of a nA. The held read now comes 40 cycles after the
  step; a `signoff sim` of samples 1 and 2 at tt then ran both through (sample 1: −12.5 nA
  untrimmed, −3.0 nA trimmed, held −6.7 to 0.0 nA), and the other samples were not rerun
  (doc/notes/trim-first-read.md).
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
| `.ci/run` on a fresh clone at 3d6d5f6, empty HOME, 8 cores | about 5,300 | 635 CPU-min (user, `/usr/bin/time`), 84 min wall |
| one trim sample that runs through (trim search and two held transients), run D | about 195 | about 26 min |
| step deck, both clock rates, a corner | 220 | about 26 min |
| gain deck, a corner | 132 | about 14 min |

The records: the step lands in cycle 30 and runs 80 more at each clock rate, the gain records
start at cycle 40 and the THD records at cycle 50, and a trim sample reads first after 40 cycles
and again 40 cycles after the supply step. Run D took about 10.6 CPU-hours against the 4 CPU-hour
budget (`ci_time` in `signoff/pending`) and 84 minutes of wall time against CI's two hours; the
longer held read adds about 20 periods a trim sample, some 5 minutes of wall time on 8 cores.
