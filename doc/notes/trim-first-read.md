# The trim bench's first read is not settled after 30 cycles

The trim bench reads the untrimmed offset 30 cycles after the clock starts and checks it
against the window 8 cycles earlier (doc/benches/trim.md). On the macro with the lean clock
generator, the resized DC path and the parked input hold, the first mismatch sample at tt failed
that check: the windows read +6.9 and −5.1 nA (248 CPU-s for the 30 cycles, a direct run of the
bench on the `signoff sim` header and netlist of sample 1, schematic). With the 161-MOS clock
generator, which ends init on the first CLK falling edge after EN and is the cell in `cells/`,
every sample of the fresh-clone `.ci/run` at b2e5a5b failed the same check with windows about
62 nA apart (for example +63.7 and +2.2 nA), because init then ends before the bias lines have
settled and the kick is several times larger.

## Cause

A scratch run of the whole macro at tt with nominal devices and zero input (60 cycles from the
parked start, schematic, cells as merged at 8f723b8 with the lean clock generator) shows the
output ringing after init ends:

| Cycle after the clock starts | 2 | 6 | 14 | 20 | 27 | 34 | 41 | 48 | 55 |
|---|---|---|---|---|---|---|---|---|---|
| IOUT, nA | −31.9 | +148.7 | −53.4 | −7.9 | −20.8 | −17.1 | −18.1 | −17.8 | −17.9 |

The ring has a period of about 14 cycles and decays by about 0.87 a cycle, which is the high-Q
pole pair of the response (sec2) and no slow bias line: in the `biasstart` run at tt every bias
line is within a few µV of its final value 100 µs after EN. So it is the filter answering a kick
of about 200 nA at IOUT when init releases the memories from their diodes. Thirty cycles leave
some 3 nA of it, and two windows 8 cycles apart fall about half a ring period apart, so they
differ by several nA. Windows at cycles 38 to 41 and 46 to 49 of the nominal run agree within
0.2 nA.

## What it would take

Either a smaller kick at the end of init (init ending on the second CLK falling edge after EN,
once the bias lines are up, as the lean generator does, and then the memories' own difference
between the init state and the running state) or a first read after about 50 cycles with the lean
generator's kick, and about 65 with the present one's.
The longer read makes a sample about 270 periods, some 36 CPU-minutes at 8 s a period, which the
CI budget cannot carry for 16 samples, so the bench keeps the 30 cycles of the plan and the
offset rows stay open.

## Since then

"The kick at the end of init" traces the kick to the filter cells: in init each memory and its
copier are diodes on one node, and with a short memory sink and memories of another length than
their copiers they shared that node's current unlike the running filter. With the memory sinks made of the
copier sinks' units and the D1 memories at the copier length, a whole-macro run like the one
above (lean generator, tt, nominal devices, zero input, schematic) gives a kick of 63.0 nA and windows
3.7 nA apart, against 164.8 nA and 9.7 nA before. Most of what is left comes from VBN, which the
larger memory sinks load and which is still 2.5 mV short of its final value when init ends 40 µs
after EN. With the clock started 20 µs later, so that init ends 60 µs after EN, the nominal kick
is 16.2 nA and the windows agree within 0.8 nA. Of three mismatch samples run so, two agree
within 0.9 nA and sample 1 has them 1.9 nA apart, from a kick of 43.9 nA that follows the offset. The trim bench itself was not rerun.

## With the faster VBN and a first read after 40 cycles

VBN now comes from 8 µA into eight J units and is within 0.06 mV of its value 40 µs after EN.
The nominal whole-macro run above then gives a kick of 19.6 nA and windows 0.9 nA apart at the
30-cycle read (scratch, tt, schematic), and the trim bench reads first after 40 cycles.

In the fresh-clone run at 3d6d5f6 every first read at the trim condition that was reached passed
its settling check, and samples 2, 8 and 16 ran through every read (untrimmed −46.5, −19.8 and
−7.7 nA, trimmed +3.3, −0.2 and +2.1 nA, held within −3.8 to +8.1 nA). Two samples (3 and 14)
stopped before the first time point: the transient's operating point of the parked macro failed ("timestep too small,
initial timepoint"). The other eleven failed the held read at 3.6 V and 85 °C, 30 cycles after VDDA
steps up: its two windows were 1.01 to 1.07 nA apart, always in the same direction.

A scratch run of the whole macro at 85 °C with nominal devices and zero input (tt models, VDDA
3.0 V stepping to 3.6 V over 10 µs after 40 cycles, 80 cycles after the step, schematic) shows
what it is. Every bias line and VDDC is settled within two cycles of the step. The offset moves
from −11.3 to −16.4 nA, and the step sets off the same ring as the end of init: +5.0 nA 4 cycles
after the step, −20.6 nA 12 cycles after, −15.3 and −16.7 nA at 20 and 26 cycles, within 0.1 nA of
−16.4 nA from about 36 cycles on. The supply always steps up, so the ring has the same phase in
every sample, and 30 cycles after the step the two windows fall about half a ring period apart.
At 0.87 a cycle, 40 cycles after the step leave a quarter of the 1 nA, as for the first read, at
about 20 more periods a sample, so the held read now comes 40 cycles after the step. With it,
`signoff sim` of the trim bench at tt, samples 1 and 2 (2820 CPU-s for both), runs both through:
sample 1, which failed that read in the fresh-clone run, reads −12.5 nA untrimmed, −3.0 nA trimmed
at code +1 and −6.7 to 0.0 nA held; sample 2 reads as before, its held reads at 3.6 V within
0.12 nA of the earlier ones.
