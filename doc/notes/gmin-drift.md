# Held gates that drifted in simulation

## What was seen

The filter's DC gain and offset depended on the clock rate. Against 50 kHz, 25 kHz gave 1.8 %
more gain and 50 nA more offset, and the held output current ramped by about 0.5 nA/µs through
phase 2. Probing the held gates showed the S/H copier gate falling 1.2 mV in an 18 µs hold.

## Cause

The simulator, not the circuit. ngspice's default gmin of 1e-12 S across every device junction
added tens of pA to each held 1 pF node. With gmin = 1e-15 S the same node moved 1.2 µV, and
the runs at 50 and 25 kHz gave the same sampled response to four digits. The kit's switch
leakage at 27 °C is below 1e-15 A.

## Fix

`gmin=1e-15` is in the configuration's simulator options, so every bench runs with it. Hold
droop from real junction leakage at 85 °C still shows at fast_hot.
