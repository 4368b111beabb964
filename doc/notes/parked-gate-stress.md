# Gate stress above 3.3 V with EN low

## What was seen

At the operating point of the whole macro with EN low (parked), fast_hot (3.6 V, 85 °C), CLK held
low and held high, the largest |V_GD| of any hv MOS was 3.46 V and 3.56 V, on the trim DAC's
50 nA PMOS mirror output (`lq_trimdac` XPO), and 3.31 V on the four PMOS mirrors that drive VBN
in `lq_bias` (XPN1 to XPN4) and on its enable switch (XRS). The kit rates hv gates at 3.3 V.
These figures come from scratch operating-point decks written from the sign-off run's fast_hot
deck (not committed); with the clock stopped and EN low there is no clock activity, so the
operating point is the whole parked state. The running macro's static states (EN high, CLK held)
stayed at 3.20 V.

## Cause

The parked state switched the reference current off and pulled VBN to VSS. With no current, a
PMOS diode's gate (PG in lq_bias, PR in the DAC) floats up towards VDDA, while the mirror output
it drives sits on a node that EN low pulls to VSS (VBN) or that an NMOS diode holds near VSS
(the DAC's NU). The whole supply then stands across one gate. The enable switch XRS had its gate
at VSS and its drain on PG.

## Fix

Each such mirror output now reaches its low node through a PMOS cascode whose gate is on VBPC,
which lq_bias parks at VDDC (3.19 V at fast_hot): the mirror's drain floats up with its gate, and
the cascode's gate sees at most VDDC. lq_bias's enable switch sits under an NMOS cascode with its
gate on VDDC, so its drain stays at VDDC − V_T. Running, the cascodes leave each mirror about
0.5 V of V_SD; VBN at fast_hot moved from 1.0117 V to 1.0097 V.

The bench `static` (lq.static_bench on benches/static.sp) now runs these operating points in
every sign-off run, and the project row `parked_rating` holds the parked figure to 3.3 V at
fast_hot: 3.1975 V after the fix, and 3.1976 V once lq_bias also carried its bias-line
capacitors (`signoff sim signoff/lattice_quarter.toml static --corner fast_hot`, each time). ngspice finds each of these operating points through its transient fallback, after
gmin and source stepping fail, and the bench says so.
