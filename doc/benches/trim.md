# Offset trim bench

`python3 -m lq.trim_bench` is the command bench behind the three offset rows. Sign-off runs it
once for each mismatch sample, and each run is one ngspice process, so every read of a sample
sees the same devices. It loads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `benches/fixture.sp`
and runs three transients of the whole macro at zero input.

## Trim at 27 °C and 3.3 V

The first transient starts parked (EN rises at 10 µs, CLK at 20 µs) with the trim code at 0.
After 40 clock cycles the untrimmed offset is read. The filter rings out from the step that
its output makes when init ends, which follows each sample's own offset (doc/notes/init-kick.md).
In the mismatch samples of lq_filter alone the windows were up to 1.9 nA apart after 30 cycles,
and the ring decays by about 0.87 a cycle, so 40 cycles leave some 0.4 nA of it. The search in `lq.trim` then picks a code
from the nominal 10 nA LSB and steps it by one until the residual changes sign, and keeps the
code with the least residual. Each new code is set by altering the trim pin sources VT4 to VT0
while the transient is halted on a clock cycle, and the transient then runs on for 3 cycles
before the read. The DAC sums straight into IOUT, so nothing else has to settle again. If the
search read neither neighbour of the code it keeps, one more read gives the DAC step
(`dac_step_na`).

## Code held over supply and temperature

Two more transients, at −40 °C and 85 °C, start parked with the picked code on the pins and
VDDA at 3.0 V. Each is read after 40 cycles, and then VDDA steps to 3.6 V over 10 µs inside
the same run (the fixture's `vstep` and `tsupply`) and is read again 40 cycles after the step.
The step sets off the filter's ring as the end of init does; 30 cycles after it the windows
were still about 1 nA apart in 11 of 16 samples of the fresh-clone run at 3d6d5f6.

## Reads and their checks

A read is the output current at the output-phase sample instants, 0.45 T after each CLK
falling edge. A read that fails its check stops the sample with an error, so a sample never
gives a figure from a record that is still moving.

| read | value | check |
|---|---|---|
| first read of a transient, and a read 40 cycles after the supply step | mean of the last 4 samples | within 1 nA of the mean of the 4 samples 8 cycles earlier |
| read 3 cycles after a code change | the last sample | within 1 nA of the sample a cycle before |

## Figures

| figure | meaning |
|---|---|
| `offset_untrimmed_na` | first read at code 0 |
| `trim_code` | code kept by the search |
| `offset_trimmed_na` | read at that code |
| `dac_step_na` | reading difference per +1 code beside the kept code |
| `offset_held_na` | at 3.0 and 3.6 V for −40 °C, then for 85 °C |

The tests in `tests/test_trim_bench.py` run the bench on a stand-in circuit with a known offset
and a 9 nA DAC whose 7 to 8 carry is low, and check that a still-decaying output, a DAC that
settles slowly and a clock that starts late each fail the sample.
