# The kick at the end of init

At enable the clock generator holds an init phase: every gate switch is closed and every steering
pair is on its node leg. Each differentiator's memory M1 and its copier M5 (and the S/H's pair) are
then both diodes on the same node, and the filter is a continuous network. When init ends, the
memories start from that network's currents, and any difference from the currents of the running
filter is a kick that the filter rings out at its high-Q pole pair (sec2, a period of about 14
cycles, 0.87 a cycle). The trim bench's first read, 30 cycles after the clock starts, must agree
within 1 nA with the window 8 cycles earlier, so the kick has to be small: about 30 nA at IOUT or
below.

## The bench

`benches/filter_kick.sp` is a design aid that no row reads. It runs `lq_filter` alone with the ideal
phases and bias lines of `filter_step`, at zero input, from an init phase that starts at t = 0 and
ends on the CLK falling edge at 1.5 T (the second after the clock starts), then 61 cycles at 50 kHz.
It reads IOUT 0.45 T after each CLK falling edge and prints:

| figure | meaning |
|---|---|
| `final_na` | mean of reads 53 to 60 after init |
| `kick_na` | largest deviation of a read from `final_na` |
| `window_spread_na` | mean of reads 25 to 28 less the mean of reads 17 to 20 (read 28 falls where the trim bench reads first) |

The parameters `end1`, `end1d`, `end2` and `end2d` set when gate switch 1, pair 1, gate switch 2 and
pair 2 leave their init level, and `edge` and `gap` set the edges and the spacing of the lines. The
bench is not in the sign-off configuration, so the runs below were made by hand: the header of a
`signoff sim` run (the kit's libraries at tt, or tt with mismatch and `.option seed=N` for sample N)
in front of the deck, with `ngspice -b`. A run costs 63 to 121 CPU-s for 62.5 periods, 1.0 to 1.9
CPU-s a period. Unless a table says otherwise, every figure here is from this bench at tt, 3.3 V, 27
°C, on the schematic.

## What was seen

With the cells as they were (81d3494) and the end of init that the lean generator was taken to give
(gate switch 2 and pair 2 let go as gate switch 1 opens, and come back one delay later; in the
bench's first version they let go 10 ns before gate switch 1 starts to open), the kick was 152.0 nA
with nominal devices and 151.8 nA in mismatch sample 1, and the windows were 8.5 nA apart in both.
This matches the whole-macro run in "The trim bench's first read is not settled after 30 cycles"
(Cause).

The gate voltage of each memory at the end of init, against its value at the same point of the cycle
(late phase 1) after 60 cycles, nominal devices:

| memory | 81d3494 cells, mV | present cells, mV |
|---|---|---|
| S/H M1 | −9.0 | −0.75 |
| S/H copier | +9.0 | +1.23 |
| sec1 D1 M1 | −10.5 | −0.61 |
| sec1 D1 copier | −0.2 | −0.23 |
| sec1 D2 M1 | +4.8 | −0.06 |
| sec1 D2 copier | +3.9 | +0.38 |
| sec2 D1 M1 | −5.2 | +0.47 |
| sec2 D1 copier | +6.0 | +0.20 |
| sec2 D2 M1 | +2.6 | +0.32 |
| sec2 D2 copier | +1.4 | −0.28 |
| output buffer copier | +1.6 | 0.00 |

At g_m/I of about 7 V⁻¹, 10 mV on the 3.5 µA memory of sec1 D1 is about 250 nA.

## Cause

In init M1 and M5 share the node's current, and the sinks J1 and J5 under them, by their V_GS.
Running, at DC, M1 carries J1 plus the node current and M5 carries exactly J5. The two states agree
only if M1 matches M5 and J1 matches J5, and neither did:

- J1 was one 10 µm device, J5 two units of 20 to 100 µm with the same W/L. At the same VBN the long
  sinks carry more. In a scratch DC operating point at tt (cascoded sinks at 2.4 V, VBN from the
  bench's replica), a 3.5 µm × 10 µm sink gives 3.47 µA and two 17.5 µm × 100 µm units 3.71 µA, and
  at 2 µA the figures are 1.92 and 2.09 µA. In the S/H, J1 was 1 µm × 10 µm under a 7 µm × 70 µm J5.
- M1 was 11.2 µm long in every differentiator. At equal current it needs 1.1 mV more V_GS than the
  18 µm copier units of the D1s, and 1.6 mV less than the 8 µm ones of the D2s.

So each memory left init up to about 10 mV of gate voltage, some 7 % of its bias current, away from
its running value, and the filter rang out from those errors once released.

## Fix

- Every memory sink is made of the copier sinks' devices: in `lq_diff` J1 is two units of J5's
  geometry (one device more a differentiator), and in `lq_sh` J1 is the 7 µm × 70 µm device of J5.
- `lq_diff` has a parameter `memory_l` for M1's length, at the same W/L. The D1s of both sections
  use 18 µm, their copier length. The D2s keep 11.2 µm. At 8 µm like their copiers their memory gate
  area would halve, which doubles the charge-injection error, and the run with it (nominal 15.4 nA
  against 19.6, sample 1 33.2 against 30.9 nA) showed no gain where it matters.

J1 is not on the DC path, since the memory's own error cancels in the copier, and M1's longer
channel only lowers its charge-injection error. The area grows: J1 of sec1 D1 is 3,500 µm² in place
of 35 µm², that of sec2 D1 2,000 µm², and M1 of sec1 D1 1,510 µm² in place of 585 µm².

Kick at IOUT with the fix, same end of init (gate switch 2 and pair 2 10 ns ahead of gate switch 1):

| run | kick, nA | window spread, nA | final, nA |
|---|---|---|---|
| nominal, 81d3494 cells | 152.0 | −8.54 | −5.71 |
| nominal, J1 alone | 30.4 | −1.04 | −5.86 |
| nominal, J1 and the D1 memories | 19.6 | −2.05 | −7.15 |
| sample 1, 81d3494 cells | 151.8 | −8.50 | −60.80 |
| sample 1, J1 alone | 40.2 | −2.71 | −41.30 |
| sample 1, J1 and the D1 memories | 30.9 | −0.95 | −42.91 |
| sample 2, J1 and the D1 memories | 32.7 | −1.87 | −18.71 |
| sample 3, J1 and the D1 memories | 22.7 | −0.89 | 19.11 |

The cells change the order of the mismatch draws, so a sample number names a different draw on each
cell version.

## End of init

Other ends of init, with ideal phases on the present cells (nominal devices unless named). In each,
gate switch 1 opens as at the end of a normal phase 1 and pair 1 goes to the dump one gap (100 ns)
later, unless the row says otherwise.

| end of init | kick, nA | window spread, nA |
|---|---|---|
| gate switch 2 and pair 2 let go 10 ns before gate switch 1 opens, back one gap later | 19.6 | −2.05 |
| the same, let go together with gate switch 1 (the bench's default) | 14.3 | −0.84 |
| gate switch 2 kept closed, pair 2 to the dump as gate switch 1 opens, back at phase 2 | 13.5 | −0.54 |
| gate switch 2 kept closed and pair 2 kept on its node leg | 12.8 | −0.02 |
| the same, samples 1, 2, 3, 4 | 29.5, 28.6, 16.3, 13.0 | −1.90, −2.10, −1.00, +0.68 |
| the same, pair 1 to the dump together with gate switch 1 | 15.6 | −0.45 |
| init ending into phase 1 on a CLK rising edge (gate switch 2 opens, pair 2 to the dump) | 12.7 | −0.17 |
| gate switch 2 and pair 2 kept, 81d3494 cells | 144.9 | −8.14 |

Opening gate switch 2 just ahead of gate switch 1 costs about 6 nA (19.6 against 13.5 nA with gate
switch 2 kept closed), and opening it together with gate switch 1 about 1 nA. The likely reason is
that M1's switch injects its charge while the copier is still tracking, and the copier keeps that
error when M1 samples again. The lean generator does not open gate switch 2 at all: in the
whole-macro runs below, INIT falls 7 ns after CLK's falling edge crosses mid-level, P1 1 ns later
and P1D 5 ns after P1, while P2 and P2D never move, which is the row with pair 1 moving together
with gate switch 1. The end of init to build is: on the CLK falling edge that ends init, gate switch
1 opens; one delay later pair 1 goes to the dump; gate switch 2 stays closed and pair 2 stays on its
node leg throughout, so P2, P2B, P2D and P2DB never move and phase 2 simply continues. It gains
about 3 nA on the lean generator's.

An attempt to take charge injection out with slow ideal edges (1 µs edges 1.2 µs apart, and 300 ns
edges 0.4 µs apart) stopped ("timestep too small") at 31.4 µs, 51.5 µs and 300.9 µs, and on the
81d3494 cells at 643 µs, each while a gate switch or pair 1 was moving. We did not look into these
stops, which come from the ideal slow edges, so charge injection was not separated.

## The bias lines at the end of init

The bench above has ideal bias lines. In the macro, VBN is still settling when init ends, and the
new memory sinks slow it down: they add about 6,100 µm² of gate to the line (by our count of the
NMOS gates on VBN in the filter and the trim DAC, about 23,000 µm² before and 29,000 µm² now), which
lq_bias charges with 4 µA.

| run (tt, nominal, EN at 10 µs, zero input) | init ends | VBN short of final | kick, nA | window spread, nA |
|---|---|---|---|---|
| whole macro, lean generator, 81d3494 cells | 50 µs | – | 164.8 | −9.65 |
| whole macro, lean generator, present cells | 50 µs | – | 63.0 | −3.69 |
| filter with lq_bias, lq_drvrail and the EN shifter, 81d3494 cells | 50 µs | 0.44 mV | 171.5 | −8.19 |
| the same, present cells | 50 µs | 2.54 mV | 69.9 | −5.05 |
| the same, present cells | 70 µs | 0.074 mV | 18.2 | −0.05 |
| whole macro, lean generator, present cells, clock from 40 µs | 70 µs | – | 16.2 | −0.79 |
| the same, mismatch samples 1, 2, 3 | 70 µs | – | 43.9, 29.0, 15.8 | −1.90, +0.39, −0.84 |

The whole-macro runs use the lean generator of 8f723b8 (the cell is not in `cells/`) and the fixture
with its typed clock, with the first rising edge at 20 µs (init ends on the falling edge at 50 µs)
or at 40 µs (init ends at 70 µs), and 62 cycles after init. They cost 454 to 567 CPU-s, about 8
CPU-s a period. The filter runs with the bias path are a scratch variant of the bench (phase lines
scaled by the drive rail as in `bias_startup`, backward Euler as there), the lean generator's end of
init, 183 to 209 CPU-s. The VBN tail has a time constant of about 4.6 µs on the old cells and 5.8 µs
on the present ones. At 50 kHz the lean generator's latch chain ends init 20 to 40 µs after EN,
depending on where EN falls in the clock cycle, and the trim bench's timing gives 40 µs. So the
present cells need either init to end about 60 µs after EN (two more flip-flops in the init chain,
so that init lasts 3 to 4 periods at 50 kHz) or VBN driven with more current in lq_bias. Neither is
in these cells. A memory sink of the old size made 7.9 % wider would match J5 at tt without the
extra load, but the current of a 100 µm sink against a 10 µm one of the same W/L moves from 1.074 to
1.086 over ss, tt and ff at −40, 27 and 85 °C (scratch operating points), about ±10 nA at the memory
of sec1 D1, so we kept the matched devices. With init ending 60 µs after EN the whole macro's
nominal kick (16.2 nA) is that of the filter alone, and in mismatch samples the part that follows
the offset (below) is left: the windows agree within 1 nA in samples 2 and 3 but are 1.9 nA apart in
sample 1, where IOUT reads 30.3 nA at the end of init and settles at 16.6 nA.

## Filter rows and the bias start-up

`signoff sim` at tt on the present cells, against the figures of the cells before:

| bench | present cells | 81d3494 cells |
|---|---|---|
| `filterstep`, fs/fo (50 and 25 kHz) | 12.371 to 12.379 | 12.373 to 12.383 |
| `filterstep`, settling, tail p-p | 21 cycles, 0.443 to 0.456 nA | 21 cycles, 0.443 to 0.450 nA |
| `filterstep`, DC gain, overshoot | 0.9954 to 0.9957, 11.90 to 11.92 % | 0.9941 to 0.9944, 11.88 to 11.90 % |
| `filterstab`, phase margin | 58.3° to 77.0° | 58.4° to 77.2° (lattice-quarter, Results, run A) |
| `filterstab`, DC loop gain sec1, sec2 | 4.748, 3.749 | 4.748, 3.749 (lattice-quarter, Results, run A) |
| `offsetspread`, 8 samples | mean −9.9 nA, σ 19.0 nA | mean −21.5 nA, σ 20.6 nA |
| `biasstart`, VBN within 1 % (from the supply, from EN) | 35.5 µs, 31.6 µs | 29.2 µs, 25.2 µs |

The 81d3494 figures of `filterstep`, `offsetspread` and `biasstart` are from runs of the same decks
with the old filter cells put in by hand (`filterstep` at 81d3494 itself). The offset spread moves
within what 8 samples resolve, as expected, since neither J1 nor M1 is on the DC path and the draws
differ between the cell versions. The bias start-up is the cost of the larger memory sinks on VBN:
6.3 µs more at tt, still within the 50 µs of the `bias_startup` row there and at fast_hot (37.4 µs
from the supply, 34.4 µs from EN) and slow_cold (34.0 µs, 29.3 µs), which were run on the present
cells only, but the whole macro's `startup` row from EN was already 40.6 µs at tt and 53.0 µs at
fast_hot with the cells before (lattice-quarter, Results, run B), and it is likely to lose about as
much. The `startup` row was not run, and `filterstep`, `filterstab` and `offsetspread` were run at
tt only.

## What is left

The kick that remains follows the offset. The init network is the filter with every z⁻¹ set to 1/2:
the S/H passes half its input, and each differentiator gives −1/2 of its node current. Its DC gain
is 0.5 × 0.200 × 0.273 = 0.027 (sec1 and sec2 at D = −1/2), so an offset that enters ahead of the
S/H hardly reaches IOUT during init, and IOUT steps to its offset when init ends. In sample 1 of the
kick bench (present cells) IOUT reads −14.6 nA at the end of init and settles at −42.9 nA. At
nominal the two agree within 1 nA, and the 13 to 20 nA that remain come from the memories' own
differences: the D2s' memory length (15.4 against 19.6 nA with every memory at its copier's length)
and, likely, charge injection, which was not separated. An init without this part would need a
network with the running filter's DC gain: copiers off their nodes at exactly J5 and a transparent
S/H, which the present switches cannot give.

The reads after cycle 40 of the kick bench also wander by 1 to 2 nA peak to peak in every run (final
values of the same cells and devices under four ends of init span −5.3 to −7.2 nA), and reltol 1e-5
did not change that (12.8 nA kick, reads 36 to 60 within 1.2 nA). The whole-macro runs, with the
fixture's typed clock, hold reads 35 to 61 within 0.6 nA (0.2 nA on the present cells), so the
wander likely comes from the bench's `pulse()` phases. A window spread read from the kick bench
carries about ±1 nA of it.
