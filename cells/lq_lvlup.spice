* lq_lvlup: one-bit VDDD to VDDC level shifter, cross-coupled
* With VDDD absent both pull-downs are off, and the latch rests with N1 high (Y low) because the
* keeper XK holds N2 low whenever N1 is high and the MOS capacitor XC holds N2 back as VDDC ramps.
.subckt lq_lvlup VDDD VDDC VSS A Y

* input inverter on VDDD
XIN AB A VSS VSS sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIP AB A VDDD VDDD sg13_hv_pmos w=2u l=0.4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pull-downs at VDDD levels against the cross-coupled PMOS
XN1 N1 A VSS VSS sg13_hv_nmos w=4u l=0.6u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN2 N2 AB VSS VSS sg13_hv_nmos w=4u l=0.6u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP1 N1 N2 VDDC VDDC sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP2 N2 N1 VDDC VDDC sg13_hv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* default state without VDDD
XK N2 N1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC VSS N2 VSS VSS sg13_hv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output inverter
XOP Y N1 VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XON Y N1 VSS VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* estimated wire loads
XW1 AB VSS cparasitic c=5f
XW2 N1 VSS cparasitic c=5f
XW3 N2 VSS cparasitic c=5f
XW4 Y VSS cparasitic c=5f
.ends lq_lvlup
