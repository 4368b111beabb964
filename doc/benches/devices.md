# Device voltage and headroom bench

`python3 -m lq.devices_bench` is a command bench for two budgets that sign-off does not check by
itself (Architecture and budgets, section 6): the kit's voltage rating of every MOS (review finding
R5) and the saturation margin of the signal path (R9). It loads `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST` and `benches/fixture.sp` into one ngspice session and runs six transients.

## How devices are found

Every kit MOS is a subcircuit whose real device is a PSP instance named `n.<path>.nsg13_hv_nmos`
(or `_hv_pmos`, `_lv_nmos`, `_lv_pmos`). We read them from ngspice's expanded listing
(`listing e`), which gives each one its four flattened nodes in the order drain, gate, source, bulk.
Every MOS under `xtop` is checked for rating. A listed MOS whose line can't be read, a node with no
saved voltage and a device with no operating point all stop the bench with an error, so nothing is
skipped quietly. `devices_checked` tells how many were judged.

For headroom we take the devices under `xtop.xf` (lq_filter) whose gate is not a clock phase line
(`P1` … `P2DB` of lq_top). That leaves the memories, copiers, unit mirrors, cascodes, J sources and
dump replicas, and drops the switches, their dummies and the dump steering switches.

## Runs

| run | EN | input | length | judged |
|---|---|---|---|---|
| running | high | 1 kHz tone, 1 µA peak, from the first clock edge | 55 cycles after the clock starts | 40 µs to the end, a whole tone period |
| parked | low | the same tone | 1.06 ms | 40 µs to the end, a whole tone period |
| parked +1 µA, −1 µA | low | ±1 µA DC from the sensor | 150 µs each | 40 µs to the end |
| headroom +1 µA | high | +1 µA step a quarter period after the first clock edge | 16 cycles | ratings from 40 µs; margins late in phase 1 and late in phase 2 of the last cycle |
| headroom −1 µA | high | −1 µA, as above | 16 cycles | as above |

The clock of the fixture starts at 20 µs and EN rises at 10 µs, so judging from 40 µs leaves
the enable edge out. The late instants are 0.45 T after the rising and the falling CLK edge.
Sixteen cycles leave the step response within a few percent, which moves a node by a few
millivolts only. The tone records hold both signs of the sensor's current, and the DC records
its two extremes, running and parked.

## Figures

| figure | meaning | requirement |
|---|---|---|
| `max_vgs_v` | largest \|V_GS\| of any hv MOS, once a record | ≤ 3.3 V |
| `max_vgd_v` | largest \|V_GD\| of any hv MOS, once a record | ≤ 3.3 V |
| `rail_excursion_v` | largest excursion of any node below VSS or above VDDA, once a record | ≤ 0.3 V |
| `max_lv_v` | largest \|V_GS\| or \|V_GD\| of any lv MOS, once a record | ≤ 1.32 V |
| `min_margin_v` | least V_DS − V_DSAT over the headroom set, both inputs and both phases | ≥ 0.1 V |
| `devices_off` | most headroom devices carrying under 50 nA in any one state | 0 |
| `devices_checked` | MOS under `xtop` | |
| `margin_devices` | MOS in the headroom set | |

Each figure is followed by a label line with the device, and the time or state, of the worst case.
V_DS is taken from the node voltages in the device's own polarity and V_DSAT is PSP's `vdss`
operating-point output, saved through `@n.<path>[vdss]`, so the margin is the model's own. A device
carrying under 50 nA is counted as off and left out of `min_margin_v`. With EN high nothing in the
filter should be off, so a nonzero `devices_off` means a branch ran out of bias current at a signal
extreme, which is clipping rather than a headroom problem.

Sign-off judges the rating figures at fast_hot, and the rail excursion, the margin and
`devices_off` at slow_cold and fast_hot. The bench itself prints every figure at whatever corner
it runs. It replaces an earlier operating-point bench for the parked ratings, because the parked
tone and DC records cover the parked state with the clock running.

A stage whose transient or measurement fails prints `<stage>: failed` in place of its figures and
the error on stderr. The other stages still run and print, and the bench then exits non-zero.

## Files in the run folder

`devices_ngspice.log` keeps what ngspice printed, less the expanded listing, which repeats every
model card. `devices_headroom.txt` lists every margin of every state, least first, with V_DS, V_DSAT
and drain current, and marks the devices counted as off.

## Notes

- The input step is placed a quarter period after the clock edge. A 1 µA step on the first clock
  edge stopped the transient with "timestep too small" at IIN.
- ngspice drops names from a `save` line longer than about 1000 characters, and a dropped
  operating-point name then reads back as a single value. We split the save list into short lines
  and check that every vector has as many points as the time axis.
- Runtime is set by the transients: about 87 clock cycles running (tone and headroom) and
  1.4 ms parked, in one ngspice process.
