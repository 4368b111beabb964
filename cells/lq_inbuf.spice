* lq_inbuf: input current buffer, class A at m = 0.3, gain k = 0.5 (inverting)
* IIN sits on a cascoded PMOS diode of two 1.7 uA units; one more unit repeats half the input at OUT.
.subckt lq_inbuf VDDA VSS VDDC IIN OUT VBN VBNC VBPC EN

* input diode, 2 x 1.7 uA, Vov 0.28 V; 1/gm about 40 kohm at IIN; units sized for the offset budget
XMA NI IIN VDDA VDDA sg13_hv_pmos w=40.8u l=18u ad=13.87p as=13.87p pd=82.28u ps=82.28u
XMB NI IIN VDDA VDDA sg13_hv_pmos w=40.8u l=18u ad=13.87p as=13.87p pd=82.28u ps=82.28u
XCI IIN VBPC NI VDDA sg13_hv_pmos w=27.2u l=1u ad=9.248p as=9.248p pd=55.08u ps=55.08u
* sinks from one J unit so the 2:1 ratio holds; NMOS current does not scale with W here
XJIA NJI VBN VSS VSS sg13_hv_nmos w=10.2u l=60u ad=3.468p as=3.468p pd=21.08u ps=21.08u
XJIB NJI VBN VSS VSS sg13_hv_nmos w=10.2u l=60u ad=3.468p as=3.468p pd=21.08u ps=21.08u
XKI IIN VBNC NJI VSS sg13_hv_nmos w=3.4u l=1u ad=1.16p as=1.16p pd=7.48u ps=7.48u

* output, one unit: k = 0.5
XMO NO IIN VDDA VDDA sg13_hv_pmos w=40.8u l=18u ad=13.87p as=13.87p pd=82.28u ps=82.28u
XCO OUT VBPC NO VDDA sg13_hv_pmos w=13.6u l=1u ad=4.624p as=4.624p pd=27.88u ps=27.88u
XJO NJO VBN VSS VSS sg13_hv_nmos w=10.2u l=60u ad=3.468p as=3.468p pd=21.08u ps=21.08u
XKO OUT VBNC NJO VSS sg13_hv_nmos w=1.7u l=1u ad=0.58p as=0.58p pd=4.08u ps=4.08u

* parked: EN low holds IIN at VDDC for either sign of the sensor's current, so the input gates
* see at most VDDA - VDDC; the drive rail's bleed takes up a current into the pin
XPK IIN EN VDDC VDDA sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* estimated wire loads
XW1 IIN VSS cparasitic c=20f
XW2 OUT VSS cparasitic c=10f
XW3 NI VSS cparasitic c=5f
XW4 NO VSS cparasitic c=5f
XW5 NJI VSS cparasitic c=5f
XW6 NJO VSS cparasitic c=5f
XW7 EN VSS cparasitic c=5f
.ends lq_inbuf
