* lq_diff: SI differentiator, out(n) = in(n-1) - in(n)
* In phase 2 the memory M1 is a diode on IN and samples the input. In phase 1 M1 holds and the
* copier M5 is the diode on IN, so M5 takes I_B + in(n-1) - in(n) and M11 repeats it at OUT.
* bias_ua sets the branch current I_B for the node's step peak at m = 0.5. The output pair (M5,
* M11 and their sinks J5, J11) is two units a device, so that it can be drawn common-centroid;
* copier_l and sink_l set the unit lengths, and so their areas, for the offset budget.
* In init M1 and M5 are both diodes on IN and share its current by their V_GS, so J1 is made of
* the copier sinks' units and memory_l, M1's length, follows copier_l in the long copiers. With a
* 10 um J1 and an 11.2 um M1 the shares differ from the running filter's by up to 7 % of I_B, and
* the end of init kicks the filter.
.subckt lq_diff VDDA VSS IN OUT VBN VBNC VBPC P1 P1B P1D P1DB P2 P2B bias_ua=2 copier_l=8 sink_l=20 memory_l=11.2
.param wm={bias_ua/0.75*memory_l*1u}
.param wmc={bias_ua/0.75*11.2u}
.param lm={memory_l*1u}
.param wc={bias_ua/2/0.75*copier_l*1u}
.param wk={bias_ua*8u}
.param wd={bias_ua/0.75*2u}
.param wj={bias_ua*1u}
.param wu={bias_ua/2*0.1*sink_l*1u}
.param lc={copier_l*1u}
.param lu={sink_l*1u}

* memory M1, phase 2 diode
* Vov 0.28 V; 0.5 pF per uA of gate capacitance holds the charge-injection gain error near 0.04 %
XM1 N1 G1 VDDA VDDA sg13_hv_pmos w={wm} l={lm} ad={wm*0.34u} as={wm*0.34u} pd={2*wm+0.68u} ps={2*wm+0.68u}
XM2 IN VBPC N1 VDDA sg13_hv_pmos w={wmc} l=1u ad={wmc*0.34u} as={wmc*0.34u} pd={2*wmc+0.68u} ps={2*wmc+0.68u}
XS1 G1 P2B IN VDDA sg13_hv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
* half-size dummy on the complementary phase takes back the channel charge of XS1
XS1D G1 P2 G1 VDDA sg13_hv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XJ1A NJ1 VBN VSS VSS sg13_hv_nmos w={wu} l={lu} ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
XJ1B NJ1 VBN VSS VSS sg13_hv_nmos w={wu} l={lu} ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
XK1 IN VBNC NJ1 VSS sg13_hv_nmos w={wj} l=1u ad={wj*0.34u} as={wj*0.34u} pd={2*wj+0.68u} ps={2*wj+0.68u}

* copier M5, phase 1 diode, two units
XM5A N5 G5 VDDA VDDA sg13_hv_pmos w={wc} l={lc} ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u}
XM5B N5 G5 VDDA VDDA sg13_hv_pmos w={wc} l={lc} ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u}
XM6 D5 VBPC N5 VDDA sg13_hv_pmos w={wk} l=1u ad={wk*0.34u} as={wk*0.34u} pd={2*wk+0.68u} ps={2*wk+0.68u}
XS5 G5 P1B D5 VDDA sg13_hv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS5D G5 P1 G5 VDDA sg13_hv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XJ5A NJ5 VBN VSS VSS sg13_hv_nmos w={wu} l={lu} ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
XJ5B NJ5 VBN VSS VSS sg13_hv_nmos w={wu} l={lu} ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
XK5 D5 VBNC NJ5 VSS sg13_hv_nmos w={wj} l=1u ad={wj*0.34u} as={wj*0.34u} pd={2*wj+0.68u} ps={2*wj+0.68u}

* copier drain steering, make before break
XT1 D5 P1DB IN VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT2 D5 P1D DUMP VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output copy of M5, two units
XM11A N11 G5 VDDA VDDA sg13_hv_pmos w={wc} l={lc} ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u}
XM11B N11 G5 VDDA VDDA sg13_hv_pmos w={wc} l={lc} ad={wc*0.34u} as={wc*0.34u} pd={2*wc+0.68u} ps={2*wc+0.68u}
XM12 OUT VBPC N11 VDDA sg13_hv_pmos w={wk} l=1u ad={wk*0.34u} as={wk*0.34u} pd={2*wk+0.68u} ps={2*wk+0.68u}
XJ11A NJ11 VBN VSS VSS sg13_hv_nmos w={wu} l={lu} ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
XJ11B NJ11 VBN VSS VSS sg13_hv_nmos w={wu} l={lu} ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
XK11 OUT VBNC NJ11 VSS sg13_hv_nmos w={wj} l=1u ad={wj*0.34u} as={wj*0.34u} pd={2*wj+0.68u} ps={2*wj+0.68u}

* phase 2 dump for the copier drain, a replica of the diode node
XMD DUMP DUMP VDDA VDDA sg13_hv_pmos w={wd} l=2u ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
XJD NJD VBN VSS VSS sg13_hv_nmos w={wj} l=10u ad={wj*0.34u} as={wj*0.34u} pd={2*wj+0.68u} ps={2*wj+0.68u}
XKD DUMP VBNC NJD VSS sg13_hv_nmos w={wj} l=1u ad={wj*0.34u} as={wj*0.34u} pd={2*wj+0.68u} ps={2*wj+0.68u}

* estimated wire loads
XW1 IN VSS cparasitic c=10f
XW2 D5 VSS cparasitic c=5f
XW3 OUT VSS cparasitic c=10f
XW4 G1 VSS cparasitic c=2f
XW5 G5 VSS cparasitic c=5f
XW6 N1 VSS cparasitic c=5f
XW7 N5 VSS cparasitic c=5f
XW8 N11 VSS cparasitic c=5f
XW9 NJ1 VSS cparasitic c=5f
XW10 NJ5 VSS cparasitic c=5f
XW11 NJ11 VSS cparasitic c=5f
XW12 NJD VSS cparasitic c=5f
XW13 DUMP VSS cparasitic c=5f
.ends lq_diff
