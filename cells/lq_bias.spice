* lq_bias: bias lines VBN, VBNC, VBPC and VBPM from the 1 uA reference at IBIAS; EN low parks them
.subckt lq_bias VDDA VSS VDDC IBIAS EN VBN VBNC VBPC VBPM

* enable, VDDC logic
XE1 ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XE2 ENB EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reference diode, one J unit at 1 uA
XR IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 2 uA into the PMOS mirror, cut when EN is low
XRA NR IBIAS VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRB NR IBIAS VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRS RS EN NR VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* cascode, gate at VBPM: parked, PG sits at VDDA while EN is at VSS, and this device leaves the
* switch's drain to XH1 at VDDC. VBPM parks at VDDC, so no gate sees more than the drive rail, and
* running it is referred to VDDA, so a sag of VDDC does not reach the reference.
XRC PG VBPM RS VSS sg13_hv_nmos w=4u l=0.6u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPA PG PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPB PG PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* parked, the diode carries no current, and this leak of a few nA holds PG at VDDA. Its gate sits
* at the drive rail, one threshold below VDDA, because a gate at VSS would see all of VDDA.
XPL PG VDDC VDDA VDDA sg13_hv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VBN: 8 uA into a cascoded replica of eight J units. The line carries the gates of every J sink
* (about 57 pF), and with 4 uA it was still 2 mV low when init ended 40 us after EN, which kicked
* the filter by some 60 nA at IOUT.
XPN1 NV PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPN2 NV PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPN3 NV PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPN4 NV PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPN5 NV PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPN6 NV PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPN7 NV PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPN8 NV PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cascode, gate at VBPC: parked, VBN is at VSS and PG near VDDA, 3.5 V across a mirror gate at
* 3.6 V; VBPC parks at VDDC, so this gate sees at most VDDC. Running, it leaves the mirror
* VDDA - VBPC - V_SG(8 uA) of V_SD: 0.39 V at fast_hot, where its V_SG is 0.82 V (operating
* point with EN high and the clock stopped).
XPNC VBN VBPC NV VDDA sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNB1 NB VBN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB2 NB VBN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB3 NB VBN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB4 NB VBN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB5 NB VBN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB6 NB VBN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB7 NB VBN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB8 NB VBN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKB VBN VBNC NB VSS sg13_hv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* VBNC: 2 uA into a long diode, about V_GS(J) + 0.4 V, so every J keeps 0.6 V across it
XPC1 VBNC PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPC2 VBNC PG VDDA VDDA sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNC VBNC VBNC NC VSS sg13_hv_nmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNCS NC EN VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* VBPC, cascode line of the memories and copiers: a replica of their stack at 2 uA. XPD runs at the
* cascodes' density (0.125 uA a square) and XPT, a memory-length device at about 1/5 of the
* memories' density, sits in triode with its gate on the line. Its V_SD (0.38 V at tt) is where the
* memories' drains sit, so the line follows both the threshold and the mobility of the memories.
XPT XP VBPC VDDA VDDA sg13_hv_pmos w=5.2u l=11.2u ad=1.768p as=1.768p pd=11.08u ps=11.08u
XPD VBPC VBPC XP VDDA sg13_hv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XNP1 NP IBIAS VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNP2 NP IBIAS VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNPS VBPC EN NP VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VBPM, cascode line of the coefficient mirrors: the same replica at their densities (units of
* L = 24 um at 0.75 uA a square, cascodes at 0.25 uA a square)
XMT XM VBPM VDDA VDDA sg13_hv_pmos w=10.5u l=24u ad=3.57p as=3.57p pd=21.68u ps=21.68u
XMD VBPM VBPM XM VDDA sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNM1 NM IBIAS VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNM2 NM IBIAS VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNMS VBPM EN NM VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* decoupling of the cascode lines: each switch edge kicks VBNC by about 1.2 % and VBPC by about
* 3 % through the cascodes' gate-drain capacitance (biasstart, tt, without these), more while
* the filter starts, and the lines must sit within 1 % of their value. With 3 pF the kicks of the
* first cycles still reached 1.8 %; 8.4 pF each (75 x 75 um MIM) is the next step. The 2 uA that
* drives each line charges it in about 8 us.
XCNC VBNC VSS cap_cmim w=75u l=75u
XCPC VDDA VBPC cap_cmim w=75u l=75u
* the mirrors do not switch, so VBPM needs less
XCPM VDDA VBPM cap_cmim w=45u l=45u

* parked: VBN to VSS, cascode gates to VDDC (no gate then sees more than VDDC)
XK1 VBN ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK2 VBNC EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK3 VBPC EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK4 VBPM EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* parked: the nodes left between two off devices go to VDDC
XH1 RS EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XH2 NC EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XH3 NV EN VDDC VDDA sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* estimated wire loads
XW1 IBIAS VSS cparasitic c=10f
XW2 EN VSS cparasitic c=10f
XW3 VBN VSS cparasitic c=50f
XW4 PG VSS cparasitic c=10f
XW5 ENB VSS cparasitic c=2f
XW6 RS VSS cparasitic c=5f
XW7 NR VSS cparasitic c=5f
XW8 NV VSS cparasitic c=5f
XW9 NB VSS cparasitic c=5f
XW10 NC VSS cparasitic c=5f
XW11 NP VSS cparasitic c=5f
XW12 NM VSS cparasitic c=5f
XW13 XP VSS cparasitic c=5f
XW14 XM VSS cparasitic c=5f
XW15 VBPM VSS cparasitic c=20f
.ends lq_bias
