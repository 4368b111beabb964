# Whole-macro transients that stop with "timestep too small"

## What is seen

Every transient of the whole macro (`lq_top` in `benches/fixture.sp`) stops in ngspice with
`Timestep too small ... trouble with node "iin"`. It happens somewhere between the supply ramp
and the first few clock cycles, and where depends on small changes to the deck, the time step
or the options. The filter alone, with ideal clock phases and bias lines at its pins, runs 141
cycles at 50 kHz and at 25 kHz without a fault (block testbench `benches/filter_step.sp`).

The smallest failing deck is `benches/clock.sp` with ngspice's default second-order gear: it
holds only lq_drvrail, two lq_lvlup and lq_clkgen with 0.1 pF on each phase line, and stops at
tt within its first 60 µs, naming `vddc`.

## What the failure is

These points come from scratch decks written from the sign-off run's deck of `clock` and `idd`
at tt (not committed).

- The node that ngspice names is the first non-source node of the deck (`iin` in the fixture,
  `vddc` in the clock deck). After the failing step every node voltage of the last Newton
  iteration is NaN, and ngspice's operating-point retry after it gives NaN for every node as
  well. The solution at the last accepted time point is finite, and no device parameter printed
  there (`show all`) is NaN. So one evaluation produces a NaN that spreads through the matrix;
  which device or which bias produces it was not found.
- The failure time does not move, to six digits, when gmin goes from 1e-10 to 1e-15, when
  rshunt is added, when itl4 goes to 100, or when reltol goes from 1e-4 to 1e-3 in some decks.
  It is not a tolerance that is too tight.
- It needs a drive rail that is not stiff. With VDDC from an ideal source, or from an ideal
  source through 10 Ω, the clock deck runs. Through 100 Ω to 2 kΩ with 15 pF it stops, and so do
  a PMOS diode below VDDA, an NMOS diode, either diode with a 2 MΩ or 800 kΩ bleed, 60 pF of
  decoupling, a clamp loop around a PMOS pass device, and a PMOS pass device with its gate
  at VSS, each in at least one variant of the deck. A 10 nF decoupling capacitor (not a
  buildable value) let it run.
- It needs slow or sequential logic edges on that rail. Removing the long-channel delay stages
  and the init timer from lq_clkgen moved the fault from the first clock edges to later ones,
  or removed it in some decks, but not in all; the ratioed shifter's slow edge triggered it too.
- A fine DC scan (VG, VD from −0.6 to 3.6 V in 50 mV steps at ten source voltages) of every
  device geometry in the clock path gave no NaN, and neither did operating points and AC points
  with exactly equal drain and source voltages.
- The kit ships the Verilog-A source of its PSP 103 model. Compiled with OpenVAF into a scratch
  folder (never loaded by a committed deck), it stops the clock decks at the same instants as
  the kit's compiled model. A copy that prints every evaluation in which a contributed current
  or charge (Ids, Igcs, Igcd, Igb, Igisl, Igidl, the junction currents and charges, Qg, Qb, Qd)
  or the induced-gate-noise terms are NaN or infinite, or in which the derivative of Ids, Qg,
  Qd, Qb or a gate current with respect to V(GP), V(DI), V(SI) or V(BP) is NaN or above 1e20,
  printed nothing up to the failure. A copy without the induced-gate-noise network (the NOI
  node) failed at the same instants. So the model's outputs are finite where the solve breaks;
  the NaN appears in ngspice's solution of the step, not in a device evaluation of PSP.

## What works

First-order integration (`.option method=gear maxord=1`, backward Euler) at reltol 1e-4. Nine
scratch variants of the clock deck, every one of which stops with second order, ran to the
end (230 µs) with first order: the committed circuit with the supply ramp; a PMOS pass rail with
fixed supplies; CLK and EN driven directly at 10 ns edges; resistor rails of 100 Ω and 2 kΩ
(twice); a PMOS diode with a 1 MΩ bleed; the clamp-loop rail; and the clock generator with
shortened delay stages and no init timer, on its own diode rail, with fixed supplies. With first order and chgtol raised to 1e-13 or 1e-12, or with
reltol 1e-3 or 3e-4, or with trtol 30, the faults came back: small time steps are part of why
it works.

`benches/clock.sp` therefore sets first order in the deck. The other benches keep the project's
second-order options.

First order does not yet carry the whole macro: the supply-current deck (`idd`, tt) with first
order ran 25 clock cycles, 520 µs of its 640 µs in 1549 s of CPU, and stopped at the CLK rising
edge at 520 µs with the same NaN failure. Scratch step decks (the committed fixture, first
order) at 50 kHz stopped at the same instant, 520 µs, with reltol 1e-4 and 5e-5 and with a
0.2 µs print step; at 25 kHz one stopped at 540 µs, 13 cycles in. Up to there the macro worked
as a filter: at zero input its held output (0.45 T after each CLK falling edge) rang down from
−23 nA to +4.5 nA over the 25 cycles, as the filter's own step response would from its start-up
offset. The same deck with TRIM4 high (the trim DAC sinking at zero magnitude, so its summing
node no longer floats up towards VDDA as it does at code 0) stopped at the same 520 µs. A
write of every node every 0.5 µs up to the stop (code 0) showed no node other than IOUT, which
was still settling by 0.19 mV a cycle, drifting by more than 0.07 mV a cycle at a fixed phase. First order also moves the filter's answer a little: `filterstep` at tt gave
fs/fo 12.322 to 12.334 with it against 12.346 to 12.352 with second order (scratch run of the
committed deck with the option changed), since backward Euler damps the settling transients.

## What it costs

With first order the clock path takes 1100 to 1760 time points at each CLK edge, about half of
them rejected (`.option acct` on the clock deck: 27252 accepted and 27018 rejected points in
100 µs). The clock deck alone costs about 20 s of CPU per clock period; the whole macro about
60 s, against about 1 s for the filter alone with ideal phases. A whole-macro step record
(111 cycles at each clock frequency) would cost about 2 CPU-hours at one corner, so the whole of
CI would not fit its 4 CPU-hour budget even if every deck ran.

## The clock source and the bias pin

ngspice's `pulse()` source, and a `pwl()` with `r=` repeat, stop a run at a CLK edge once time
passes about 0.5 ms (breakpoint arithmetic on the repeated period), whatever the circuit. The
fixture now drives CLK from a plain PWL with every edge typed out (`benches/clock_pwl.inc`,
written by `benches/clock_pwl.py`: 400 cycles from tclk, 10 ns edges, times as expressions of
tclk and fs so that alterparam still moves them). IBIAS is fed through a real source: 1 µA that
follows the supply ramp, 100 MΩ of output resistance and 2 pF of pin capacitance. Before this
change the reference diode's node was driven by an ideal 1 µA source alone.

With both changes and the committed cells, the supply-current deck (`signoff sim
signoff/lattice_quarter.toml idd --corner tt`) stops at 20.08 µs, 80 ns after the first CLK
rising edge, in 23 s of CPU. The same deck run by plain ngspice from a scratch folder (the
kit's OSDI models loaded by a local `.spiceinit`) stops earlier, at 2.83 µs in the supply ramp.
So the stop is still the circuit's, and it moves with details of set-up that should not matter.

## Naming the runaway device

A scratch copy of the kit's model cards with SWSOA = 1 and the hv limits lowered to 2.5 V (and,
in a second run, raised to 6 V) printed no PSP safe-operating-area message before the 2.83 µs stop.
A check on one NMOS shows why: its operating point prints the messages, but a transient with
`uic` that holds 3.3 V across the same device prints none. The OSDI build of PSP here reports
its `$strobe` lines in operating points only, so this diagnostic does not name the first device
of a transient stop on this machine. The first runaway device of the committed lq_top is not
named yet.

## Status

The cause is open. Later runs with VDDC from an ideal source still stopped 66 to 87 ns after a
CLK edge, inside the clock generator's burst of transitions, so a stiffer rail is not the fix.
What remains is the circuit: the clock generator's four-high PMOS stacks, its long-channel delay
inverter (which kicks PH1S to −0.76 V, past the rail), the ratioed shifters' high-impedance node
under a 1 µA load, and bare cascode midpoints in the filter cells. A clock generator with short
stacks and Schmitt-terminated delays, cross-coupled shifters and wire loads on every midpoint is
the next step. Until the macro runs, every row that simulates lq_top stands in signoff/pending
with this note as its reason.
