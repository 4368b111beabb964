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
 EN  ──► lq_lvlup ──┬────────────► lq_bias ──► VBN VBNC VBPC
 TRIM4..0 ► lq_lvlup┴────────────► lq_trimdac ───────────────────────────────┐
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
| IIN | in | analog | about VDDA − 0.9 V | signal current, ±1 µA peak, positive into the pin |
| IOUT | out | analog | VMID ± 0.46 V | held output current, positive out of the pin |
| IBIAS | in | analog | about 1.1 V | 1 µA reference, sunk by the macro |
| CLK | in | VDDD | logic | 25 to 50 kHz, 50 % duty |
| EN | in | VDDD | logic, static | low: bias off, phases parked, IOUT high-impedance |
| TRIM4..TRIM0 | in | VDDD | logic, static | TRIM4 = 1 sinks; TRIM3..0 × 10 nA |

## Results

The whole macro does not simulate yet: every transient of `lq_top` stops in ngspice with
"timestep too small". The fixture's clock is now a typed-out PWL (`benches/clock_pwl.py`), since
ngspice's `pulse()` stops any run at a clock edge past about 0.5 ms, and IBIAS is fed through
100 MΩ and 2 pF. With those the supply-current deck still stops at 20.08 µs at tt, 80 ns after
the first clock edge (`signoff sim signoff/lattice_quarter.toml idd --corner tt`), so the cells
themselves must change (doc/notes/transient-convergence.md). No row of the specification is
measured on the macro, and every one stands in `signoff/pending`. The clock path alone (drive
rail, shifters, clock generator) runs with first-order integration, and the macro's operating
points with the clock stopped run as well. `make sine300` runs the macro for 300 cycles of a
±1 µA, 1 kHz sine at each corner and prints the cycles completed; it has not completed a run yet.
The filter alone, with ideal clock phases and bias lines at its pins (block testbench
`benches/filter_step.sp`), shows the response the specification asks for. The figures below are
from single-bench runs after wire loads were added to every node of the analog cells; the step
tail at tt rose from 0.45 to 1.42 nA with them, and which load does it is not isolated:

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| filter_function (fs/fo) | 12.12 to 12.62 | 12.361 to 12.369 at tt (12.322 to 12.355 at slow_cold and fast_hot) | schematic, lq_filter block testbench, cells with wire loads on every node | `signoff sim signoff/lattice_quarter.toml filterstep --corner C`, each corner (50 and 25 kHz) |
| filter_settle | ≤ 40 cycles | 21 cycles at every corner | schematic, same run | same |
| filter_tail | ≤ 5 nA p-p | 1.42 nA at tt (0.37 to 0.46 at slow_cold and fast_hot) | schematic, same run | same |
| filter_loop_pm | ≥ 45° | 54.3° at tt (50.8° fast_hot) | schematic, lq_filter block testbench, phase 1 frozen at ±1 µA | `signoff sim signoff/lattice_quarter.toml filterstab --corner C`, each corner |
| filter_loop_gain_sec1, _sec2 | 4.5 to 5.0, 3.5 to 4.0 | 4.748 and 3.748 at tt (4.733 to 4.749 and 3.741 to 3.749 over the corners) | schematic, same run | same |
| bias_startup | ≤ 50 µs | 20.4 µs from the supply ramp at tt (at most 20.5 µs over the corners; 8.3 µs from the EN edge) | schematic, lq_bias, lq_drvrail and the EN shifter driving lq_filter, phases ideal (`benches/bias_startup.sp`) | `signoff sim signoff/lattice_quarter.toml biasstart --corner C`, each corner |
| clock_nonoverlap | ≥ 50 ns | 86.5 ns at tt (86.5 to 87.8 over the corners) | schematic, drive rail, shifters and clock generator (`benches/clock.sp`) | `signoff sim signoff/lattice_quarter.toml clock --corner C`, each corner |
| parked_rating | ≤ 3.3 V at fast_hot | 3.1851 V (EN low, CLK held low and high) | schematic, whole macro at its operating point (`benches/static.sp`) | `signoff sim signoff/lattice_quarter.toml static --corner fast_hot` |
| function_tt, function, gain_fo, gain_2fo, step_*, thd, offset_*, idd, loop_pm, startup | as locked | not measured | the macro deck stops | pending |
| rail_excursion (own row) | ≤ 0.3 V at slow_cold and fast_hot | not measured | the devices deck runs the macro, which stops | pending |
| dr, model_match, logic_*, flow_* | as locked | not built | | pending |

Scratch runs of the same filter block (ideal phases and bias, tt, not committed decks) gave a gain
error of −0.08 dB at fs/12.5 and +0.17 dB at fs/6.25, and THD of −61.6 dBc at ±0.5 µA and
−60.1 dBc at ±1 µA. They are listed here as design evidence only; no row rests on them.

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
| cells/ | one subcircuit a file; `coef_units.py` types out `lq_coef1` and `lq_coef2` |
| benches/ | `fixture.sp` (sensor, clock, bias, ADC load, pins) and one deck a row |
| lq/ | Python: quantized response, measurements, trim search, ngspice driver, command benches |
| tests/ | pytest; `tests/cases/` holds inputs written for the tests |
| signoff/ | `lattice_quarter.toml`, the locked limits and `pending` |
| doc/ | design review, design notes and failure notes |

## CI time

No whole-macro run completes yet, so the CI time is not yet what it will be, and the macro's
CPU seconds per clock period with second-order integration are not measured. The filter alone
costs about 1 s of CPU per clock period at 50 kHz with the 0.5 µs print step the decks use
(a 50 ns print step made it three times slower, since ngspice caps its time step at the print
step). The clock path alone, with the first-order integration it needs, costs about 20 s per
period, and the whole macro with first order about 60 s (25 cycles of the supply-current deck in
1549 s before it stopped; doc/notes/transient-convergence.md). At that rate one whole-macro step
record (111 cycles at each clock frequency) would take about 2 CPU-hours at one corner, so the
macro benches must get cheaper before they fit the 4 CPU-hour budget.

| Run | Cycles | CPU time |
|---|---|---|
| filterstep, one corner | 2 × 141 | 5.6 min at tt |
| clock, one corner (first order), in the `.ci/run` at a4d0f67 | 11.5 | 2.5 to 3.8 min |
| one whole-macro bench, second order | | stops within seconds to a minute |
| `.ci/run` on a fresh clone, empty HOME, 8 cores, at commit 37057e6 | | 73.8 CPU-min (user), 14.9 min wall |
| `.ci/run` on a fresh clone, empty HOME, 8 cores, at commit a4d0f67 (adds biasstart) | | 24.3 min wall; CPU time not recorded |
| `.ci/run` on a fresh clone, empty HOME, 8 cores, at commit 4386847 | | 140.8 CPU-min (user, `/usr/bin/time`), 23.8 min wall |
| `.ci/run` on a fresh clone, empty HOME, 8 cores, at commit a5df8b8 | | 128.5 CPU-min (user, `/usr/bin/time`), 22.8 min wall |
| `.ci/run` on a fresh clone, empty HOME, 8 cores, at commit f9d8129 (PWL clock, IBIAS source) | | 120.5 CPU-min (user, `/usr/bin/time`), 24.5 min wall |
