# Start-up ringing in the step record

## What was seen

With 30 cycles between power-up and the step, fs/fo measured 12.08, below the 12.12 limit.
The same filter with 60 cycles before the step measured 12.35.

## Cause

At power-up every memory holds an arbitrary current, and the filter rings out of that state
at its own poles. Thirty cycles after power-up the ring was still ±10 nA, and adding it to
the step response bent the impulse response that fs/fo is read from.

## Fix

The clock generator now starts with an init phase. For the first microseconds after enable
every switch is closed, so each memory is a diode on its own node and starts from the state
that the input sets. With an init phase (ideal phases, scratch testbench), the offset settled
within about 20 cycles and fs/fo measured 12.365 with 25 cycles before the step.
