# Offset budget

This page is typed out by doc/offset_budget.py from the sizes in the cells, which the script
checks against the netlists. Edit the script and the cells together.

At DC a differentiator passes nothing, so every source of error that sits in front of a
differentiator's input is cancelled. Only the devices that carry DC straight to IOUT count:
the input buffer, the S/H copier and its x to y output, each section's y reader with its y to
next units, each section's D1 output pair (copier, output copy and their J sinks) and the
output buffer. The trim DAC adds its own share and is not listed here. A memory cancels its own
mismatch and that of its sink, because it samples the current that it later gives back.

Each device's current error is sigma(I)/I = sqrt((g_m/I * A_VT)^2 + A_U^2)/sqrt(W L) with the
kit's own mismatch coefficients for one device (`delvto` and `factuo` in the hv MOS mismatch
library of the PDK): A_VT = 7.0 mV um and A_U = 0.5 % um for sg13_hv_nmos, 4.5 mV um and
0.4 % um for sg13_hv_pmos. g_m/I is 8.0 V^-1 for the PMOS at V_ov of about 0.28 V and 4.35 V^-1
for the J sinks, both read from a tt operating point of lq_filter with phase 1 frozen. The gain
to IOUT is 2 for an error at the S/H input, at either y or at the output buffer's input, because
internal currents scale by 1/k = 2, and 1 at IIN and IOUT. An error in one unit of a mirror
splits between its own side and the units of the other side by their counts, so a diode unit
of the input buffer (two units against one) has a gain of 1, and a copier unit of the output
buffer (two against four) a gain of 2.

The sizes follow from each device's current and gain to IOUT, so a device with more current or
more gain gets more area. Every ratio is still a count of identical units, because the hv NMOS
current does not scale with width at small widths. The D1 output pairs have two units a device,
so that biquad 1 can be drawn common-centroid. sec1's D1 copier pair ends at 756 um^2 a unit,
1,512 um^2 a device, whose gate capacitance puts its node at about 0.4 us by estimate. The y
readers' units are part of the same budget, and their gate capacitance of about 19 pF, with the
18 pF MIM, keeps the readers the dominant pole of the phase-1 loops.

| Cell | Devices | Role | Type | I_D (uA) | W (um) | L (um) | Area (um^2) | Gain to IOUT | Sigma a device (nA) | Sigma of the group (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| lq_inbuf | MA, MB | input diode units | pmos | 1.7 | 40.8 | 18 | 734 | 1 | 2.27 | 3.21 |
| lq_inbuf | MO | output unit | pmos | 1.7 | 40.8 | 18 | 734 | 2 | 4.54 | 4.54 |
| lq_inbuf | JIA, JIB | input sinks | nmos | 1.7 | 10.2 | 60 | 612 | 1 | 2.12 | 3.00 |
| lq_inbuf | JO | output sink | nmos | 1.7 | 10.2 | 60 | 612 | 2 | 4.24 | 4.24 |
| lq_sh | M5A to M5D | copier units | pmos | 0.25 | 6.67 | 20 | 133 | 2 | 1.57 | 3.14 |
| lq_sh | MYA to MYD | x to y units | pmos | 0.25 | 6.67 | 20 | 133 | 2 | 1.57 | 3.14 |
| lq_sh | J5 | copier sink | nmos | 1 | 7 | 70 | 490 | 2 | 2.79 | 2.79 |
| lq_sh | JY | x to y sink | nmos | 1 | 7 | 70 | 490 | 2 | 2.79 | 2.79 |
| lq_diff (sec1 D1) | M5A, M5B | copier units | pmos | 1.75 | 42 | 18 | 756 | 2 | 4.61 | 6.52 |
| lq_diff (sec1 D1) | M11A, M11B | output copy units | pmos | 1.75 | 42 | 18 | 756 | 2 | 4.61 | 6.52 |
| lq_diff (sec1 D1) | J5A, J5B | copier sink units | nmos | 1.75 | 17.5 | 100 | 1750 | 2 | 2.58 | 3.65 |
| lq_diff (sec1 D1) | J11A, J11B | output sink units | nmos | 1.75 | 17.5 | 100 | 1750 | 2 | 2.58 | 3.65 |
| lq_coef1 | MR0 to MR3 | y reader units | pmos | 0.25 | 9 | 27 | 243 | 2 | 1.16 | 2.32 |
| lq_coef1 | MNY0 to MNY3 | y to sec2 y units | pmos | 0.25 | 9 | 27 | 243 | 2 | 1.16 | 2.32 |
| lq_coef1 | JR0 to JR3 | y reader sinks | nmos | 0.25 | 1.5 | 60 | 90 | 2 | 1.63 | 3.25 |
| lq_coef1 | JNY0 to JNY3 | y to sec2 y sinks | nmos | 0.25 | 1.5 | 60 | 90 | 2 | 1.63 | 3.25 |
| lq_diff (sec2 D1) | M5A, M5B | copier units | pmos | 1 | 24 | 18 | 432 | 2 | 3.49 | 4.93 |
| lq_diff (sec2 D1) | M11A, M11B | output copy units | pmos | 1 | 24 | 18 | 432 | 2 | 3.49 | 4.93 |
| lq_diff (sec2 D1) | J5A, J5B | copier sink units | nmos | 1 | 10 | 100 | 1000 | 2 | 1.95 | 2.76 |
| lq_diff (sec2 D1) | J11A, J11B | output sink units | nmos | 1 | 10 | 100 | 1000 | 2 | 1.95 | 2.76 |
| lq_coef2 | MR0 to MR3 | y reader units | pmos | 0.333 | 10.67 | 24 | 256 | 2 | 1.51 | 3.02 |
| lq_coef2 | MO0 to MO3 | y to output units | pmos | 0.333 | 10.67 | 24 | 256 | 2 | 1.51 | 3.02 |
| lq_coef2 | JR0 to JR3 | y reader sinks | nmos | 0.333 | 1.67 | 50 | 84 | 2 | 2.25 | 4.50 |
| lq_coef2 | JO0 to JO3 | y to output sinks | nmos | 0.333 | 1.67 | 50 | 84 | 2 | 2.25 | 4.50 |
| lq_outbuf | MA, MB | copier units | pmos | 1.1 | 29.33 | 20 | 587 | 2 | 3.29 | 4.65 |
| lq_outbuf | OA to OD | output units | pmos | 1.1 | 29.33 | 20 | 587 | 1 | 1.65 | 3.29 |
| lq_outbuf | J | copier sink | nmos | 2.2 | 11 | 50 | 550 | 2 | 5.79 | 5.79 |
| lq_outbuf | JOA, JOB | output sinks | nmos | 2.2 | 11 | 50 | 550 | 1 | 2.89 | 4.09 |

The root sum of squares is 21.0 nA at IOUT against the budget of 25 nA, with 32,389 um^2 of
gate in these devices. This is a schematic figure from the coefficients, not a simulation.

## Spread on the schematic

`make offset-spread` runs eight mismatch samples of lq_filter alone at tt, at zero input, with
the ideal clock phases and bias lines of the filter_step testbench, and reads IOUT 40 cycles
after the start. signoff draws the samples from the PDK's mismatch corner (`mos_tt_mismatch`)
with one fixed seed a sample, and it samples this bench even though no row reads its figure.
It is a design aid and feeds no row.

| Cells | Samples 1 to 8 |
|---|---|
| first cut (3 to 35 um^2 DC-path devices) | -3.7, -117.2, +67.3, +103.2, +243.3, +50.8, +129.6, -287.0 nA (mean +23.3 nA, sigma 162.8 nA) |
| sized by this table | -38.0, -11.9, -0.3, -4.6, -8.9, -7.3, -40.2, -14.5 nA (mean -15.7 nA, sigma 15.1 nA) |

The sized cells give a sigma of 15.1 nA over the eight samples, against 21 nA from the table.
With eight samples the estimate of sigma is uncertain by about 40 %, so the two agree. Every
sample still moves by 5 to 11 nA between cycles 31 and 40, in the same direction, because the
filter has not quite settled from its operating point after 40 cycles. That part is common to
all samples and sits in the mean of -15.7 nA, which the systematic budget of 20 nA has to hold.
The first cut took 507 CPU-s for its eight samples and the sized cells 524 CPU-s, about 1.6 s a
clock period.
