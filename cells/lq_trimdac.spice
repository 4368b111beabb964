* lq_trimdac: sign-magnitude trim DAC at the output pin, 10 nA steps from -150 to +150 nA
* T3..T0 pick 80/40/20/10 nA of NMOS units; T4 = 1 sinks the sum from OUT, T4 = 0 turns it
* round through a PMOS mirror and sources it. Unselected units run into VDDC so the reference
* never changes load.
.subckt lq_trimdac VDDA VSS VDDC EN VBN VBNC VBPC T4 T3 T2 T1 T0 OUT

* bit complements
XI0N T0B T0 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI0P T0B T0 VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI1N T1B T1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI1P T1B T1 VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI2N T2B T2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI2P T2B T2 VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI3N T3B T3 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI3P T3B T3 VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 0.5 uA from a half J unit into ten 50 nA PMOS units
XR0 NR VBN VSS VSS sg13_hv_nmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRK PR VBNC NR VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR0 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR1 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR2 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR3 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR4 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR5 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR6 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR7 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR8 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPR9 PR PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* one 50 nA unit into five 10 nA NMOS units
XPO NPO PR VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* cascode, gate at VBPC: parked, PR floats to VDDA while NU sits at VSS; VBPC parks at VDDC, so
* no gate here sees more than the drive rail. Running, it also keeps the unit's V_SD fixed.
XPOC NU VBPC NPO VDDA sg13_hv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU0 NU NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU1 NU NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU2 NU NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU3 NU NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU4 NU NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 0, 10 nA
XB0_0 D0 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS0 D0 T0 SUM VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XU0 D0 T0B VDDC VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 1, 20 nA
XB1_0 D1 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB1_1 D1 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1 D1 T1 SUM VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XU1 D1 T1B VDDC VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 2, 40 nA
XB2_0 D2 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2_1 D2 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2_2 D2 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2_3 D2 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2 D2 T2 SUM VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XU2 D2 T2B VDDC VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 3, 80 nA
XB3_0 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_1 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_2 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_3 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_4 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_5 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_6 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3_7 D3 NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3 D3 T3 SUM VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XU3 D3 T3B VDDC VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* sign: sink straight from OUT, or source through a PMOS mirror
XSN OUT T4 SUM VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSP PS T4 SUM VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1 PS PS VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS2 OUT PS VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends lq_trimdac
