# Whole-macro transients

## Where it stands

The whole macro (`lq_top` in `benches/fixture.sp`) runs its transients with the project's
settings (`reltol=1e-4 method=gear gmin=1e-15 klu`, second order), from the parked operating
point (supplies on at t = 0, EN rising at 10 µs). Since each edge of the CLK and EN sources has
a corner every nanosecond (below), the step, gain and THD decks run through at slow_cold and
fast_hot as well as at tt. The start-up bench's supply ramp still stops at slow_cold (where the
steering interlock of `lq_clkgen` resolves while VDDC passes 0.92 V) and at fast_hot. The results of the
fresh-clone CI run are in the README.

The macro costs about 14 s of CPU per 50 kHz clock period (idd deck at tt, 640 µs: 451 s),
against about 1 s for the filter alone with ideal phases. Sparse 1.3 cost several times more at
slow_cold, all of it in the factorisation: for the same 120 µs, the same time points and the
same iterations, the factor time was 711 s at slow_cold against 12.5 s at tt. KLU (`klu` in
`[spice]`) factors both in about 6 s. KLU in turn stalled on the first-order `biasstart` deck
(over 20 minutes against under 3 with Sparse 1.3), so that deck selects Sparse 1.3 itself.

## What stopped the runs, and the fixes

PSP 103 is loaded through OSDI without Newton limiting, so an iterate that leaves the region
where the devices are defined is never pulled back, and a stop follows (every retry of the step
fails down to a step of 1e-19 s). A scratch copy of the kit's hv model cards with SWSOA = 1 and
its limits raised to 6 V (never committed, never loaded by a committed deck) prints every
evaluation beyond 6 V. Each stop below was named with it, or with a write of every node up to
the stop. All of them sit on a regenerative or high-gain stage whose input moves slowly or
floats while the time step is long.

| Run (scratch unless noted) | Stop | First runaway, event | Fix |
|---|---|---|---|
| clock generator with an RC delay into a Schmitt trigger, CLK held low, slow_cold | 122.6 µs | the init Schmitt trigger flipping on its 0.2 µA ramp (INIT moving 40 mV a step) | no slow ramp into a regenerative stage: init now ends with a charge share on a CLK edge |
| the same with three inverters in place of each Schmitt trigger, slow_cold | 3.39 µs, supply ramp | the RC node DLY passing the inverter chain's threshold; the third inverter first (V_GD 6.05 V), then the NAND midpoint holder of PH2N at 188 V and the steering NANDs at 25 to 35 V | the delay is a chain of eight short steps, with no RC ramp |
| clock bench, slow_cold, ratioed shifter 2 µm | 80.0006 µs, 0.6 ns after a CLK rising edge | no iterate beyond 6 V; the CLK shifter's pull-down at V_GS 1.08 V, -40 C | pull-down widened to 4 µm; the run also completes with trtol = 1, a 10 ns maximum step, chgtol = 1e-16 or first order |
| idd, slow_cold, supply ramp | 2.56 µs | every node in weak inversion at once | benches start from the parked operating point; only the start-up bench ramps the supply |
| startup, tt, 5 µs ramp, first init design | 4.675 µs | INIT accelerating: the init node TC floated while the supply ramped with EN high and CLK low | keeper on TC (TK), held while INIT is high |
| the same with a 20 µm keeper, slow_cold | no stop | the share could not lift TC past the Schmitt trigger's upper threshold against the keeper, so init never ended | CS twelve times TC, keeper L = 100 µm |
| idd, slow_cold, three-step init staircase | 60.0006 µs, on a CLK edge in init | no iterate beyond 6 V; TC resting between steps near the Schmitt threshold | one share lifts TC to 0.9 VDDC |
| startup, tt, 5 µs ramp, committed cells | 2.63 µs | the seven shifter outputs, CLKH and the delay chain's nodes all passing their threshold at once (0.86 V to 0.58 V in 20 ns) as VDDC crosses about 1.1 V | ramp of 20 µs; runs of 1, 2 and 20 µs complete, 5 µs does not |
| stab, tt, its own supply ramp | 2.64 µs | as above | starts parked, supplies on |
| gain, fast_hot, ratioed shifter | 10.0003 µs, 0.3 ns into the EN edge | the step named IIN, which sat at 2.65 V with EN low (no path for the sensor's current); with the cross-coupled shifter and the 1 ns corners below the run passes that edge, IIN still parked as before | a corner every 1 ns through each edge |
| clock, fast_hot, cross-coupled shifter | 40.003 µs, 3 ns into a CLK rising edge | no iterate beyond 4.2 V (SWSOA models); points accepted at the edge's start, +1 ns and +3 ns, while CLK was at 0.4 V and nothing had switched; the step from there failed, and so did every retry down to 2.5e-19 s | a PWL corner every 1 ns through each edge (below) |
| the same cell with small changes (no keeper, 20 fF on Y, input inverter L, wider PMOS) | 10.003, 100.003 µs or none | each stop 3 ns into an EN or CLK edge; which edge stops moves with any change | as above; all six variants run |
| the same, CLK and EN from smooth B sources (tanh edges, no break points) | 9.856 µs | the parked macro on 200 ns steps; the step that crossed EN's whole rise failed | not taken |
| startup, slow_cold, cells with 1 ns corners | 11.16 µs, supply ramp | no iterate beyond 4.2 V (SWSOA models); VDDC at 0.92 V, the clock generator's gates all between the rails, the steering interlock (ON1B) resolving 0.2 V in 5 ns on 5 ns steps; trtol 1 runs past it | open; after the init share was gated by EN the CI run stopped at 10.46 µs at slow_cold and 6.03 µs at fast_hot, both in the ramp |

The first rule that came out of this is the old one for latches and Schmitt triggers: their input
must move fast, on an edge that the simulator also sees as a break point. The second is that no
node may float, however briefly or however well it is loaded, when it drives a gate.

## Settings

Measured on the idd deck at tt (640 µs, parked start) and on the clock deck at slow_cold that
stopped at 80 µs with the 2 µm shifter (48 s of CPU when it runs). The idd figures come from an
earlier clock generator of this series (RC-free delay, three-step init), so compare them with
each other, not with the table above.

| Setting | idd, tt | clock deck that stopped |
|---|---|---|
| gear 2, reltol 1e-4 (chosen) | 362 s | stops at 80.0006 µs |
| reltol 3e-4 | 292 s | stops in the supply ramp, 2.59 µs |
| reltol 1e-3 | stops at 12.2 µs | |
| trtol 20 | stops at 430 µs (208 s) | |
| trtol 3 | 525 s | |
| trtol 1 | 696 s | 88 s, runs |
| maximum step 10 ns | | 111 s, runs |
| chgtol 1e-16 | | 119 s, runs |
| trapezoidal | 315 s | stops in the supply ramp, 2.6 µs |
| first order (maxord 1) | not done after 20 min | 250 s, runs |

Every cheaper setting stops somewhere, and every setting that makes the fragile deck run costs
1.8 to 5 times as much. We keep gear 2 at reltol 1e-4 and make the circuit robust instead.

Measured again with the 1 ns corners and the cross-coupled shifters (idd deck at tt, 640 µs,
scratch copies of one `signoff sim` run side by side, CPU time from `/usr/bin/time`; the cells
of these runs still had a parked-input switch that was later taken out):

| Setting | idd, tt | Result |
|---|---|---|
| gear 2, reltol 1e-4 (chosen) | 455 s | 101.661 µA |
| reltol 3e-4 | 335 s | 101.655 µA |
| trapezoidal | 336 s | 101.674 µA |
| trtol 20 | 345 s | 101.655 µA |
| reltol 3e-4 and trtol 20 | | stops at 11.77 µs, 1.8 µs after the EN edge (the step deck too) |
| trapezoidal and reltol 3e-4 | | stops at 11.95 µs |

The single changes save about a quarter, but the pairs stop while the bias lines charge after
EN, so the chosen settings stay. At slow_cold, trtol 1 runs the start-up bench's supply ramp
past the point (11.16 µs) where the chosen settings stop; it costs about twice as much.

## Corners inside each edge

The stops that remained after the circuit repairs fell 0.3 to 3 ns into an edge of a PWL source
(CLK or EN) and moved from edge to edge with any change of a device or a setting, so a long run
met one sooner or later. ngspice restarts after each corner with short steps (points at +1 ns
and +3 ns in the case above) and then lengthens them while the shifter and the gates behind it
switch, and the step that fails covers that switching. Typing each 10 ns edge as ten 1 ns
segments of the same ramp caps the step while the input moves. With it, every cell variant of
the table above ran the clock bench at fast_hot, and the run cost no more (34.6 s of CPU against
37.9 s for the same cell with two corners an edge). `benches/clock_pwl.py` types the clock so, and the fixture's EN edge has the
same corners. Maximum step 10 ns, trapezoidal integration and first order also ran the fast_hot
case, and reltol 1e-3 stopped at a CLK falling edge.

## The clock source

ngspice's `pulse()` source, and a `pwl()` with `r=` repeat, stop a run at a CLK edge once time
passes about 0.5 ms (break-point arithmetic on the repeated period), whatever the circuit. The
fixture drives CLK from a plain PWL with every edge typed out (`benches/clock_pwl.inc`, written by
`benches/clock_pwl.py`: 400 cycles from tclk, 10 ns edges, times as expressions of tclk and fs so
that alterparam still moves them). IBIAS is a 1 µA source with 100 MΩ of output resistance and
2 pF of pin capacitance.

## Earlier findings

Before the clock generator was rebuilt, every macro transient stopped between the supply ramp
and the first cycles, and first-order integration was the only setting that ran (59 s of CPU a
period). With the kit's PSP compiled by OpenVAF into a scratch folder, a copy that printed every
NaN or infinite contribution or derivative printed nothing up to those stops, so the devices'
outputs stay finite where the solve breaks. Sparse 1.3 and KLU, gmin from 1e-10 to 1e-15, itl4,
pivtol, rshunt, abstol and vntol only moved the stops.

## A trap in the SOA diagnostic

The kit's bondpad library, which every deck includes through the sign-off header, silences the
SWSOA messages of the scratch model cards: a one-device deck printed 76 of them without that
include and none with it (doc/notes/lean-clkgen.md). The entries above that read "no iterate
beyond 4.2 V" came from decks that may have kept it, so they prove nothing about the iterates.
