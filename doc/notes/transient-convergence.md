# Whole-macro transients that stop with "timestep too small"

## What is seen

Every transient of the whole macro (`lq_top` in `benches/fixture.sp`) stops in ngspice with
`Timestep too small ... trouble with node "iin"`. It happens somewhere between the supply ramp
and the first few clock cycles, and where depends on small changes to the deck, the time step
or the options. The node that ngspice names is the first non-source node of the deck (`iin`
in the fixture, `vbn` or `ibias` when IIN is fixed), so the failure is a Newton failure of the
whole system, not of that node.

The filter alone, with ideal clock phases and bias lines at its pins, runs 141 cycles at
50 kHz and at 25 kHz without a fault (block testbench `benches/filter_step.sp`).

The smallest failing deck is `benches/clock.sp`. It contains only lq_drvrail, two lq_lvlup and
lq_clkgen with 0.1 pF on each phase line, and stops at tt within its first 60 µs (`vddc`). With VDDC from
an ideal source, the same deck runs and measures 85.5 ns of non-overlap.

## What was tried, on decks written from the sign-off run

None of these removed the fault: gmin from 1e-12 to 1e-15, rshunt 1e12 to 1e16, cshunt,
reltol 5e-5 to 1e-3, abstol, vntol, chgtol, itl4 up to 100, trtol, maxord 1 to 3, trap
integration, KLU, pivrel, print steps from 10 ns to 0.5 µs. Neither did ideal C in place of
the MIM capacitors, a series resistance or a smaller sensor capacitance at IIN, removing the
half-size dummies, shorter long-channel devices, or wire loads on every logic node. Several
changes to the circuit did move or remove particular faults:

- A latch-type level shifter and a Schmitt trigger both failed at their regenerative flip.
  Both were replaced by circuits without positive feedback.
- The steering pairs now close before they open, so no drain node floats between the phases.
- A shunt-clamp drive rail failed. It was replaced by a PMOS diode below VDDA, which is the
  rail whose loading still stops `benches/clock.sp`.

## Status

The cause is open. The next step is to build lq_drvrail as a rail with a low output impedance
at the clock edges, for example a source follower from a bias, and to run `benches/clock.sp`
until it passes at all three corners before the filter is added. Until the macro deck runs,
every row that simulates lq_top stands in signoff/pending with this note as its reason.
