# The parked input

With EN low the bias lines park, so the input buffer's cascode and its J sink are off and IIN
has no path. A sensor that keeps driving the pin then pushes IIN onto a junction: the devices
bench at fast_hot, with a 1 µA, 1 kHz tone and EN low, finds IIN 0.563 V below VSS (0.807 V at
slow_cold). This is the parked part of the project's rail_excursion row, which stays open.

## What was tried

A PMOS switch from IIN to VDDC, gated by the shifted EN (about 20 kΩ on), held IIN at VDDC while
EN was low. Current out of the pin came from the drive rail, and current into the pin went into
VDDC, which can only source. In a parked run at fast_hot the sensor's positive half-wave lifted
VDDC from 3.19 V to 3.39 V within 280 µs, and the init Schmitt trigger's output, kicked on each
CLK edge, reached 3.50 V against the 3.3 V gate rating. Two reference units switched onto VDDC
while EN was low (2 µA, from IBIAS) held the parked rail at 3.04 to 3.14 V, and the devices
bench at fast_hot then read 3.28 V for the largest gate voltage and 0.109 V for the rail
excursion, both within their rows.

The switch was taken out again, because with it the stab bench's frozen operating point (EN and
CLK held high, the AC sweeps' starting point) was no longer found at fast_hot or slow_cold:
gmin stepping, source stepping and ngspice's transient fallback all failed, and the same deck
without the switch finds the point through the transient fallback. The switch is off in that
state, so it is the solver's path to the point that it spoils, and a narrower switch (0.5 µm /
4 µm) failed the same way.

## What is left

The parked input needs a hold that sinks and sources about 1 µA without loading VDDC and without
a device that conducts along the operating-point solver's source ramp. Two diodes in opposite
directions do not serve, because a PMOS diode from VDDC and an NMOS diode to VSS both conduct
between their thresholds. Source followers with their gates at two parked bias levels would, and
they need a bias while EN is low. The stab bench could instead start its AC sweeps from the
frozen transient's final node voltages. Neither is built yet.
