# Trim DAC summing node at code 0

## Design

The trim DAC steers binary-weighted NMOS units (10, 20, 40 and 80 nA) either into its summing node
SUM or into VDDC. With TRIM4 = 1 SUM is switched to OUT and the DAC sinks. With TRIM4 = 0 SUM is
switched to the diode PS of a PMOS mirror whose copy sources the same current into OUT.

## What was wrong

At code 0 (every magnitude bit off, TRIM4 = 0) SUM was connected only to PS, and PS carried no
current. The diode at zero current has no defined voltage, so both nodes drifted up towards VDDA
at the rate the junction and switch leakage allowed. In the static bench at fast_hot SUM reached
VDDA − 0.40 V, which made the summing switches (XS0, XSP) the worst gates of the macro at
3.1976 V. With TRIM4 = 1 the same happened to PS at any code, since the mirror then carries
nothing. A node like this has almost no conductance to anything, which is what Newton does not
tolerate in the whole-macro transients.

## Fix

A keeper unit (one more 10 nA unit on NU) is switched into PS whenever the mirror has nothing to
source, that is when TRIM4 = 1 or the magnitude is zero (IDLE). The mirror's copy then goes to
VDDC through a PMOS switch, so it never reaches OUT. At code 0 SUM stays on PS for either sign
(the sink switch XSN now closes only when TRIM4 = 1 and the magnitude is not zero), so the keeper
holds SUM as well, at the voltage it has at code ±1. A few static gates on the already shifted
trim bits make IDLE and SINK, and no gate stack is more than two high.

The mirror's output switches are PMOS because an NMOS gate at VDDC has too little overdrive over
OUT at 3.0 V to pass 150 nA.

## Checks

A scratch operating-point deck of the DAC alone (tt, 3.3 V, ideal bias lines, OUT held at VMID)
gave these currents drawn from OUT (negative when the DAC sources), before and after:

| sign, code | before (nA) | after (nA) | SUM before (V) | SUM after (V) |
|---|---|---|---|---|
| source, 0 | −2.0e−5 | −1.9e−6 | 3.154 | 2.587 |
| source, 1 | −8.974 | −8.974 | 2.587 | 2.587 |
| source, 15 | −134.52 | −134.52 | 2.268 | 2.268 |
| sink, 0 | −1.1e−3 | −1.9e−6 | 1.650 | 2.587 |
| sink, 1 | 8.955 | 8.956 | 1.649 | 1.649 |
| sink, 8 | 71.642 | 71.643 | 1.646 | 1.646 |
| sink, 15 | 134.33 | 134.33 | 1.643 | 1.643 |

Every code gives the same current to 1 pA, and code 0 adds nothing at OUT. The LSB here is below
10 nA because the deck's bias lines are ideal, not those of lq_bias. The static bench at fast_hot
(`signoff sim signoff/lattice_quarter.toml static --corner fast_hot`) now gives a largest parked
gate voltage of 3.1851 V, set by VDDC, against 3.1976 V before.

With EN low the reference stops, so the keeper stops with it and the DAC's nodes are as they
were before in the parked state.
