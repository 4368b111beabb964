# sec2 phase margin at −1 µA

## What was seen

The stab bench's loop break in sec2, at a DC input of −1 µA, measured 44.1° at tt, 43.5° at
slow_cold and 44.1° at fast_hot, against the 45° minimum. sec1 and sec2 at +1 µA kept 55° or
more. These figures come from a scratch variant of `benches/stab.sp` with ideal phases at the
drive rail's level and held gates from alternating phase-1/phase-2 operating points, because the
committed deck's transient does not run yet (doc/notes/transient-convergence.md).

## Cause

At −1 µA sec2's y reader carries its largest current, so its g_m and the loop's crossover are
highest there. sec2's loop is mostly b2 (3.25 of 3.75), which passes through two copier poles
of about 2 to 3 MHz. With 3.75 pF on the reader the dominant pole was not far enough below them.

## Fix

The reader capacitor of lq_coef2 grew from 50 × 50 µm to 60 × 60 µm (5.4 pF, as in sec1). The
same scratch variant then measured 55.7° at tt, 54.9° at slow_cold and 55.9° at fast_hot. The
reader's time constant is about 0.6 µs, inside the 1 µs settling budget.
