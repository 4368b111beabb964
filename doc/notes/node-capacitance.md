# Wire loads on every internal node

## Why

The kit's PSP model is loaded through OSDI without Newton limiting, so ngspice takes each Newton
step of these devices in full. A node that has no capacitance and connects only to high-impedance
device terminals, such as the midpoint between a mirror device and its cascode, can be thrown many
volts beyond the rails in one iterate. In the whole-macro transients such midpoints reached ±16 to
±22 V before a stop (doc/notes/transient-convergence.md). Capacitance on the node bounds how far
one step can move it, and a drawn cell has that capacitance anyway, so the schematic should carry
an estimate of it until the cell is drawn and extracted.

## What was added

Every node of the analog cells now has an estimated wire load to VSS, in the cells' existing
"estimated wire loads" group (`XW.. NODE VSS cparasitic c=..`). Junction areas stay on every MOS.

| node kind | load | examples |
|---|---|---|
| short local node, logic inside a cell | 2 fF | memory gates G1, bit complements and gate stack midpoints in lq_trimdac, ENB |
| midpoint between two devices | 5 fF | N1, N5, N11, NJ1, NJ5, NJ11, NJD, DUMP in lq_diff; every branch's N and NJ node in lq_coef1 and lq_coef2 |
| gate net across several units | 5 to 10 fF | copier gate G5 (5 fF in lq_diff, 10 fF in lq_sh), PG in lq_bias |
| node that runs between cells | 10 fF or more | IBIAS, EN, trim bits, 50 fF on the VBN line |

The signal nodes, y readers and inverting mirrors kept the loads they already had (10 to 30 fF).
Output ports of a cell are loaded in the cell they run into. VBNC and VBPC already carry 8.4 pF
of MIM each and got nothing more. The coefficient cells are typed out by `cells/coef_units.py`,
which now adds a 5 fF load on each branch's cascode midpoint (N) and J-source midpoint (NJ).

Against the signal path these loads are small. A cascode midpoint sees about 1/g_m of the cascode,
roughly 50 kΩ, so 5 fF puts a pole near 600 MHz. A memory gate holds 0.5 pF or more, so 2 fF
changes its charge-injection error by well under 1 %.

## Parked and idle nodes

Capacitance alone does not define a node whose every path is an off device or a diode with no
current. Two such places were fixed along with the loads:

- lq_bias with EN low. The reference mirror's diode PG now sits at VDDA through a long PMOS leak
  (XPL, gate at VDDC, a few nA), and RS, NC and NV, which sat between two off devices, are pulled
  to VDDC by PMOS switches on EN (XH1 to XH3). Running, the leak moves VBNC by 0.03 %
  (1.5228 V to 1.5223 V at fast_hot, operating point of lq_bias alone), and every gate stays within VDDC.
- lq_trimdac at code 0, described in doc/notes/trim-summing-node.md.

## Block figures

Each run is `signoff sim signoff/lattice_quarter.toml BENCH --corner CORNER` from the work tree,
before on the cells as they were and after on the cells with every change above.

| bench, corner | figure | row | before | after |
|---|---|---|---|---|
| filterstep, tt | fs_over_fo | 12.12 to 12.62 | 12.346 | 12.361 to 12.369 |
| filterstep, tt | settle_cycles | ≤ 40 | 21 | 21 |
| filterstep, tt | tail_pp_na | ≤ 5 | 0.445 | 1.415 |
| filterstab, tt | pm_deg | ≥ 45 | 54.42 | 54.30 |
| filterstab, tt | sec1 loop gain | 4.5 to 5.0 | 4.7474 | 4.7474 |
| filterstab, tt | sec2 loop gain | 3.5 to 4.0 | 3.7484 | 3.7484 |
| biasstart, tt | bias_us | ≤ 50 | 20.41 | 20.42 |
| static, fast_hot | parked_max_v | ≤ 3.3 | 3.1976 | 3.1851 |

Every figure stays inside its row. The step record's tail (the peak-to-peak of the held output over
cycles 40 to 80 after the step) grew from 0.45 nA to 1.4 nA, and fs/fo moved by about 0.1 %. Which
of the added loads causes the tail to grow was not separated. The largest parked gate voltage now
comes from VDDC itself (the drive rail's bleed device), where before it came from the trim DAC's
drifting summing node.

Whether these loads are enough for the whole macro's transients has not been measured here. That
run waits for the new clock generator and shifters.
