# Switch edges kick the cascode bias lines

## What was seen

`benches/bias_startup.sp` (lq_bias, lq_drvrail and the EN shifter driving lq_filter, phases
from ideal sources that follow the drive rail) judges when every bias line stays within 1 % of
its final value. The first run at tt gave 120 µs from the supply ramp and 150 µs from the EN edge,
against 50 µs. The lines themselves had settled within 20 µs: sampled late in each phase they sat
within 0.05 % of their final values. What kept them outside 1 % were spikes at every switch edge,
up to 1.2 % on VBNC and 3.1 % on VBPC in steady state, and more while the filter's memories were
still settling after start-up.

## Cause

VBNC and VBPC drive the gates of every cascode in the filter and had no capacitance of their own
beyond those gates. Each phase edge moves the cascodes' drains by hundreds of millivolts, and
their gate-drain capacitance couples a share of that into a line whose only restoring force is
the 2 µA that lq_bias drives it with.

## Fix

lq_bias now decouples each cascode line with a MIM capacitor, VBNC to VSS and VBPC to VDDA, the
rail each line's devices are referred to. With 45 × 45 µm (about 3 pF) the steady kicks fell to
0.1 % and 0.4 %, but during the filter's first cycles they still reached 1.8 %, and the figure was
30 µs from the supply and 61 µs from EN. With 75 × 75 µm (about 8.4 pF) the bench gives 20.4 µs
from the supply ramp and 8.4 µs from the EN edge at tt. The stab bench's copy of lq_bias carries
the same capacitors.
