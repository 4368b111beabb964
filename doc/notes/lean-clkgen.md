# Lean clock generator: two failures on the way

## Steering pairs broke before they made

The first sizing of the lean `lq_clkgen` gave both lines of each steering pair a 0.5 µm / 1 µm
PMOS. On the clock bench at tt the overlap came out at −0.26 ns: when CLKD fell, the first line
of each pair (P1DB, P2D) rose through the bench's threshold before the second line (P1D, P2DB)
had fallen through it, so the opening leg let go first. The second line only starts to fall once
the first has crossed its own threshold, and a first line that rises in about a nanosecond leaves
it no time.

The first line's PMOS is now 0.5 µm / 3 µm, so it rises about three times slower while the
second line, with its 2 µm NMOS, still switches below 1 V. The overlap is 3.7 ns at tt, 4.5 ns at
fast_hot and 2.9 ns at slow_cold (clock bench, schematic).

## A revision stopped the macro's operating point

A revision of the cell gated the init forcing devices from the latch node R4 instead of INITB,
returned the NMOS of the P2 gate to INIT and dropped CLKN, two MOS fewer. The clock bench passed
at all three corners, but the whole-macro idd deck at tt no longer found its operating point.
As with the earlier cells, dynamic gmin stepping, true gmin stepping and source stepping all fail
on `lq_top`, and the run relies on the transient operating point that follows; with the revision
that one stopped too ("timestep too small" at the initial time point, after 193 s of CPU). With
the first cut it succeeds. We did not isolate which of the three changes did it, and the cell is
back at the first cut. The margin of the transient operating point is thin for every cell, so a
change to `lq_clkgen` has to be checked on the whole macro, not on the clock bench alone.
