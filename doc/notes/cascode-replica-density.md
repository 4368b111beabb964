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
