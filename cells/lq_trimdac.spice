* lq_trimdac: sign-magnitude trim DAC at the output pin, 10 nA steps from -150 to +150 nA
* T3..T0 pick 80/40/20/10 nA of NMOS units; T4 = 1 sinks the sum from OUT, T4 = 0 turns it
* round through a PMOS mirror and sources it. Unselected units run into VDDC so the reference
* never changes load. Whenever the mirror has nothing to source (code 0 or T4 = 1), a keeper
* unit holds its diode and SUM at their operating voltage and the mirror's copy goes to VDDC.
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
XI4N T4B T4 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI4P T4B T4 VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* zero magnitude: Z = not (T3 or T2 or T1 or T0), two gates high at most
XA32N1 O32 T3B A32 VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA32N2 A32 T2B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA32P1 O32 T3B VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XA32P2 O32 T2B VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XA10N1 O10 T1B A10 VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA10N2 A10 T0B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA10P1 O10 T1B VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XA10P2 O10 T0B VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XZP1 AZ O32 VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XZP2 Z O10 AZ VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XZN1 Z O32 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XZN2 Z O10 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SINK = T4 and not Z: OUT to SUM only when there is something to sink
XKP1 AK T4B VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKP2 SINK Z AK VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKN1 SINK T4B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKN2 SINK Z VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* IDLE = T4 or Z: the sign mirror has nothing to source
XDP1 AD T4 VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDP2 IDLEB Z AD VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDN1 IDLEB T4 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XDN2 IDLEB Z VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIDN IDLE IDLEB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIDP IDLE IDLEB VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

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

* keeper, 10 nA into the sign mirror's diode while the mirror is idle
XBK DK NU VSS VSS sg13_hv_nmos w=1u l=40u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSK PS IDLE DK VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XUK DK IDLEB VDDC VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* sign: sink straight from OUT, or source through a PMOS mirror. At code 0 SUM stays on the
* mirror's diode for either sign, so the keeper holds it and nothing is drawn from OUT.
XSN OUT SINK SUM VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSP PS SINK SUM VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1 PS PS VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS2 DS PS VDDA VDDA sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parked, the keeper's unit is off and the diode would float towards VDDA with SUM on it, so an
* NMOS gate at SINK (low) would see all of VDDA; this switch holds PS, and SUM with it, at VDDC
* while EN is low. Running, its gate sits at VDDC and PS below VDDC, so it is off.
XPH PS EN VDDC VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* mirror output to OUT, or to VDDC while idle; PMOS switches, because an NMOS gate at VDDC has
* too little overdrive over OUT at 3.0 V to pass 150 nA
XSO DS IDLE OUT VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XDO DS IDLEB VDDC VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* estimated wire loads
XW1 T4 VSS cparasitic c=10f
XW2 T3 VSS cparasitic c=10f
XW3 T2 VSS cparasitic c=10f
XW4 T1 VSS cparasitic c=10f
XW5 T0 VSS cparasitic c=10f
XW6 OUT VSS cparasitic c=10f
XW7 T4B VSS cparasitic c=2f
XW8 T3B VSS cparasitic c=2f
XW9 T2B VSS cparasitic c=2f
XW10 T1B VSS cparasitic c=2f
XW11 T0B VSS cparasitic c=2f
XW12 O32 VSS cparasitic c=2f
XW13 O10 VSS cparasitic c=2f
XW14 A32 VSS cparasitic c=2f
XW15 A10 VSS cparasitic c=2f
XW16 AZ VSS cparasitic c=2f
XW17 Z VSS cparasitic c=2f
XW18 AK VSS cparasitic c=2f
XW19 SINK VSS cparasitic c=2f
XW20 AD VSS cparasitic c=2f
XW21 IDLEB VSS cparasitic c=2f
XW22 IDLE VSS cparasitic c=2f
XW23 NR VSS cparasitic c=5f
XW24 PR VSS cparasitic c=5f
XW25 NPO VSS cparasitic c=5f
XW26 NU VSS cparasitic c=5f
XW27 D0 VSS cparasitic c=5f
XW28 D1 VSS cparasitic c=5f
XW29 D2 VSS cparasitic c=5f
XW30 D3 VSS cparasitic c=5f
XW31 DK VSS cparasitic c=5f
XW32 SUM VSS cparasitic c=5f
XW33 PS VSS cparasitic c=5f
XW34 DS VSS cparasitic c=5f
.ends lq_trimdac
