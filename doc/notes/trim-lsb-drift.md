# Trim LSB drift from the reference device's length

## What was seen

The first lean trim DAC took its 0.25 µA reference from one NMOS of 1 µm × 40 µm on VBN, a
quarter of a J unit (1 µm × 10 µm) by length. Its LSB was 9.75 nA at 3.0 V and −40 °C and
10.15 nA at 3.6 V and 85 °C, both at the typical process, so 0.40 nA of drift against the 0.3 nA
that the trim budget allows. At slow_cold it read 9.705 nA, close to the 9.5 nA limit.

## Cause

The current ratio of a long device to a J unit at the same gate voltage is not set by length
alone in this kit. Against a J unit with its cascode, on the bias lines of the real `lq_bias`,
scratch operating points at tt gave:

| Reference | 3.0 V, −40 °C | 3.3 V, 27 °C | 3.6 V, 85 °C |
|---|---|---|---|
| one 40 µm device | 0.2408 | 0.2447 | 0.2470 |
| four 10 µm units in series | 0.2629 | 0.2589 | 0.2568 |
| two 20 µm devices in series | 0.2529 | 0.2528 | 0.2529 |

The rest of the DAC held its ratio to the reference current within 0.5 % over the same range.

## Fix

The reference is now two devices in series, each 1 µm × 20.6 µm. The length is 3 % above 20 µm
to bring the LSB back to 10.0 nA at tt. The LSB now spans 9.937 to 10.084 nA over 3.0 to 3.6 V
and −40 to 85 °C at tt, and reads 9.892 nA at slow_cold and 10.122 nA at fast_hot (trimdac bench,
schematic). We have not found why the two-device stack tracks the J unit so closely, and a
different kit version could move it, so the trimdac bench should be rerun with any model update.
