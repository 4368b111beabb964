* lq_outbuf: output buffer, class A at m = 0.3, gain 1/k = 2, tracks in phase 1 and holds in phase 2
* In phase 2 the input node joins the dump, so the held copier and the still-flowing input never
* fight on a high-impedance node.
.subckt lq_outbuf VDDA VSS IN OUT VBN VBNC VBPC P1 P1B P1D

* copier, two 1.1 uA units, phase 1 diode; every unit on G is sized for the offset budget
XMA N G VDDA VDDA sg13_hv_pmos w=29.33u l=20u ad=9.972p as=9.972p pd=59.34u ps=59.34u
XMB N G VDDA VDDA sg13_hv_pmos w=29.33u l=20u ad=9.972p as=9.972p pd=59.34u ps=59.34u
XC IN VBPC N VDDA sg13_hv_pmos w=17.6u l=1u ad=5.98p as=5.98p pd=35.9u ps=35.9u
XS G P1B IN VDDA sg13_hv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XSD G P1 G VDDA sg13_hv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XJ NJ VBN VSS VSS sg13_hv_nmos w=11u l=50u ad=3.74p as=3.74p pd=22.68u ps=22.68u
XK IN VBNC NJ VSS sg13_hv_nmos w=2.2u l=1u ad=0.75p as=0.75p pd=5.08u ps=5.08u

* phase 2: input node to the dump, after the gate switch has opened
XT IN P1D DUMP VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD DUMP DUMP VDDA VDDA sg13_hv_pmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XJD NJD VBN VSS VSS sg13_hv_nmos w=2.2u l=10u ad=0.75p as=0.75p pd=5.08u ps=5.08u
XKD DUMP VBNC NJD VSS sg13_hv_nmos w=2.2u l=1u ad=0.75p as=0.75p pd=5.08u ps=5.08u

* output, four units: 4.4 uA for a +-1.33 uA swing into the ADC load; two copier J units sink it
XOA NO G VDDA VDDA sg13_hv_pmos w=29.33u l=20u ad=9.972p as=9.972p pd=59.34u ps=59.34u
XOB NO G VDDA VDDA sg13_hv_pmos w=29.33u l=20u ad=9.972p as=9.972p pd=59.34u ps=59.34u
XOC NO G VDDA VDDA sg13_hv_pmos w=29.33u l=20u ad=9.972p as=9.972p pd=59.34u ps=59.34u
XOD NO G VDDA VDDA sg13_hv_pmos w=29.33u l=20u ad=9.972p as=9.972p pd=59.34u ps=59.34u
XCO OUT VBPC NO VDDA sg13_hv_pmos w=35.2u l=1u ad=12p as=12p pd=71.1u ps=71.1u
XJOA NJO VBN VSS VSS sg13_hv_nmos w=11u l=50u ad=3.74p as=3.74p pd=22.68u ps=22.68u
XJOB NJO VBN VSS VSS sg13_hv_nmos w=11u l=50u ad=3.74p as=3.74p pd=22.68u ps=22.68u
XKO OUT VBNC NJO VSS sg13_hv_nmos w=4.4u l=1u ad=1.5p as=1.5p pd=9.48u ps=9.48u

* estimated wire loads
XW1 IN VSS cparasitic c=10f
XW2 OUT VSS cparasitic c=30f
XW3 G VSS cparasitic c=5f
XW4 N VSS cparasitic c=5f
XW5 NO VSS cparasitic c=5f
XW6 NJ VSS cparasitic c=5f
XW7 NJO VSS cparasitic c=5f
XW8 NJD VSS cparasitic c=5f
XW9 DUMP VSS cparasitic c=5f
.ends lq_outbuf
