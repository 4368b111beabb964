# Cascode lines from replicas at their own density

## What was seen

The PMOS cascode line VBPC came from one diode of W/L 0.25 at 2 µA, about 8 µA a square
against 0.75 µA a square in the memories. It followed the threshold but not the mobility, and
the headroom row read −0.037 V at fast_hot on the S/H memory cascode at −1 µA. The coefficient
mirrors shared the same line.

The first replicas that replaced it (a cascode-density diode under a long device in triode at
1/3.5 of the main devices' density, as a square-law estimate gives for 0.4 V) left the main
devices only 0.29 V of V_SD at tt. With phase 1 frozen at ±1 µA DC and the lines at the values
lq_bias gives, the least V_DS − V_DSAT of lq_filter was 0.015 V at fast_hot (sec1's y to s2
units at +1 µA) and 0.017 V at tt, while every cascode kept 0.16 V or more.

## Cause

At these currents the long triode device is in moderate inversion, where it needs less V_SD
for the same current than the square law says. The coefficient units also run at 1.5 times
their bias at a ±1 µA input, so they are the first devices to leave saturation.

## Fix

The triode devices were made weaker, XPT to W/L 5.2/11.2 for VBPC and XMT to 10.5/24 for the
new coefficient-mirror line VBPM, so the lines sit 0.13 to 0.14 V lower and the main devices
keep about 0.37 V of V_SD at tt. The margins of the main devices and the cascodes are then balanced
at both corners (figures in the design notes' headroom table, scratch operating points of
lq_filter with ideal lines at the values of lq_bias).

## The S/H memory cascode at fast_hot

The S/H memory cascode (XM2 of lq_sh) is the memory cascode with the least current at x = −1 µA,
so it sets the fast_hot end of the VBPC line. With the S/H sink at 1/10 µm it carried 1.016 µA
and the memory 0.512 µA at x = −1 µA in phase 2, and the devices bench read 0.0954 V on that
cascode at fast_hot (schematic, cells before the sink change). Since the memory sinks became the copier
sinks' 7/70 µm units, the S/H sink carries 1.153 µA at fast_hot and 1.157 µA at slow_cold, the
memory 0.649 µA at x = −1 µA, and the cascode keeps 0.13 V.

Headroom stage run alone on the macro (two transients of 16 cycles at ±1 µA DC, both phases),
schematic figures:

| Cells | Corner | Least margin | Device | S/H cascode | S/H memory |
|---|---|---|---|---|---|
| present | fast_hot | 0.1107 V | sec1's D2 memory cascode, +1 µA, phase 2 | 0.1302 V | 0.1663 V |
| present | slow_cold | 0.1043 V | sec1's y to s2 unit (VBPM), +1 µA, phase 2 | 0.4827 V | 0.1386 V |
| S/H cascode 8 µm | fast_hot | 0.1107 V | sec1's D2 memory cascode, +1 µA, phase 2 | 0.1496 V | 0.1329 V |
| S/H cascode 8 µm | slow_cold | 0.1043 V | sec1's y to s2 unit (VBPM), +1 µA, phase 2 | 0.4955 V | 0.1126 V |

A narrower S/H cascode (8 µm, the replica's 0.125 µA a square) raises its own V_SG, which the
cascode gains and the memory loses. At fast_hot the cascode is in weak inversion at x = −1 µA, so
it gains about 20 mV, while the memory loses about 26 mV at slow_cold at +1 µA. With the sink at
1.15 µA the cascode no longer needs it, so the S/H cascode stays at 14.9 µm. `filterstep` at tt
with the 8 µm cascode read fs/fo 12.37 to 12.38, settling in 21 cycles and a tail of 0.46 nA.

The line alone gives little room. Scratch DC operating points of lq_bias with the S/H memory and
copier stacks at their currents showed that a wider XPD barely moves VBPC (1.6 mV for 16 to
32 µm at both corners), because XPT's gate is on the line and XPT then takes a larger V_SD. A
stronger XPT (5.2 to 6 µm) raises VBPC by 35 mV at slow_cold and 43 mV at fast_hot, which is
almost a uniform shift. The S/H copier units (0.113 V at slow_cold) allow only about 13 mV of
such a shift, so a higher line at fast_hot alone would need a replica that follows the
memories' V_T.
