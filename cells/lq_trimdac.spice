* lq_trimdac: sign-magnitude trim DAC at the output pin, 10 nA steps from -150 to +150 nA
* T3..T0 come straight from the VDDD pins and switch 80/40/20/10 nA of NMOS units into SUM.
* T4 is the shifted sign: high, SUM goes to OUT and the DAC sinks; low, SUM goes to the diode of
* a PMOS mirror whose copy sources into OUT. The mirror always carries one keeper unit, and one
* more unit sinks the keeper's copy at OUT, so the mirror's nodes never lose their current.
.subckt lq_trimdac VDDA VSS VDDC EN VBN VBNC VBPC T4 T3 T2 T1 T0 OUT

* about 0.25 uA from two 20.6 um devices in series on VBN into five 50 nA PMOS units
* Against a J unit, a single 40 um device gains 2.6 % from -40 to 85 C and four 10 um units in
* series lose 2.3 %. This stack holds its ratio within 0.1 % (tt, 3.0 to 3.6 V).
XR0 NR0 VBN VSS VSS sg13_hv_nmos w=1u l=20.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR1 NR VBN NR0 VSS sg13_hv_nmos w=1u l=20.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRK PR VBNC NR VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR0 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR1 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR2 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR3 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR4 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* one 50 nA unit into five 10 nA NMOS units
XPO NPO PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* cascode, gate at VBPC: parked, PR floats to VDDA while NU sits at VSS; VBPC parks at VDDC, so
* no gate here sees more than the drive rail
XPOC NU VBPC NPO VDDA sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU0 NU NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU1 NU NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU2 NU NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU3 NU NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU4 NU NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* magnitude units
* The switches take their gates at VDDD levels and work as the units' cascodes, so each drain D
* sits at VDDD - V_GS while its bit is set. An unset unit pulls its own drain to VSS.
XB0_0 D0 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS0 SUM T0 D0 VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u

XB1_0 D1 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB1_1 D1 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1 SUM T1 D1 VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u

XB2_0 D2 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2_1 D2 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2_2 D2 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2_3 D2 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2 SUM T2 D2 VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u

XB3_0 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_1 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_2 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_3 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_4 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_5 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_6 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_7 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3 SUM T3 D3 VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* parked: NU and the units are off, so each D would sit between two off devices; hold it at VDDC
XH0 D0 EN VDDC VDDC sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XH1 D1 EN VDDC VDDC sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XH2 D2 EN VDDC VDDC sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XH3 D3 EN VDDC VDDC sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* sign: sink straight from OUT, or source through the PMOS mirror
XSN OUT T4 SUM VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSP PS T4 SUM VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1 PS PS VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS2 OUT PS VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* keeper into the mirror's diode, and its copy sunk again at OUT
* Without it the diode carries nothing at code 0 or while sinking, and PS and SUM drift up
* towards VDDA on leakage alone.
XBK PS NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBO OUT NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* parked, the keeper stops and the diode would float towards VDDA with SUM on it, so a switch
* gate at VSS would see all of VDDA; this switch holds PS, and SUM with it, at VDDC
XPH PS EN VDDC VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* estimated wire loads
XW1 T4 VSS cparasitic c=10f
XW2 T3 VSS cparasitic c=10f
XW3 T2 VSS cparasitic c=10f
XW4 T1 VSS cparasitic c=10f
XW5 T0 VSS cparasitic c=10f
XW6 OUT VSS cparasitic c=10f
XW7 NR VSS cparasitic c=5f
XW17 NR0 VSS cparasitic c=5f
XW8 PR VSS cparasitic c=5f
XW9 NPO VSS cparasitic c=5f
XW10 NU VSS cparasitic c=5f
XW11 D0 VSS cparasitic c=5f
XW12 D1 VSS cparasitic c=5f
XW13 D2 VSS cparasitic c=5f
XW14 D3 VSS cparasitic c=5f
XW15 SUM VSS cparasitic c=5f
XW16 PS VSS cparasitic c=5f
.ends lq_trimdac
