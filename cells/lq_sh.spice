* lq_sh: sample-and-hold, a differentiator with a series phase-2 input switch
* The input reaches the memory M1 only in phase 2, so the copier gives out(n) = +in(n-1) in phase 1
* and holds it through phase 2. Copier outputs feed x into sec1's y, s1 and s2 nodes (4, 4, 1 units).
.subckt lq_sh VDDA VSS IN OUTY OUTS1 OUTS2 VBN VBNC VBPC P1 P1B P1D P1DB P2 P2B P2D P2DB

* memory M1, 1 uA, Vov 0.28 V
XM1 N1 G1 VDDA VDDA sg13_hv_pmos w=14.9u l=11.2u ad=5.07p as=5.07p pd=30.5u ps=30.5u
XM2 A VBPC N1 VDDA sg13_hv_pmos w=14.9u l=1u ad=5.07p as=5.07p pd=30.5u ps=30.5u
XS1 G1 P2B A VDDA sg13_hv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS1D G1 P2 G1 VDDA sg13_hv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* the memory's sink is the copier's device, since in init both memories are diodes on A
XJ1 NJ1 VBN VSS VSS sg13_hv_nmos w=7u l=70u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XK1 A VBNC NJ1 VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input steering: memory in phase 2, dump otherwise
XT3 IN P2DB A VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT4 IN P2D DUMP VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* copier M5, four 0.25 uA units, phase 1 diode; every unit on G5 is sized for the offset budget
XM5A N5 G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XM5B N5 G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XM5C N5 G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XM5D N5 G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XM6 D5 VBPC N5 VDDA sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XS5 G5 P1B D5 VDDA sg13_hv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS5D G5 P1 G5 VDDA sg13_hv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XJ5 NJ5 VBN VSS VSS sg13_hv_nmos w=7u l=70u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XK5 D5 VBNC NJ5 VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XT1 D5 P1DB A VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT2 D5 P1D DUMP VDDA sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* x to y, 4 units, 1 uA
XMYA NY G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XMYB NY G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XMYC NY G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XMYD NY G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XCY OUTY VBPC NY VDDA sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XJY NJY VBN VSS VSS sg13_hv_nmos w=7u l=70u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XKY OUTY VBNC NJY VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* x to s1, 4 units, 1 uA
XMSA NS G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XMSB NS G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XMSC NS G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XMSD NS G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XCS OUTS1 VBPC NS VDDA sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XJS NJS VBN VSS VSS sg13_hv_nmos w=7u l=70u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XKS OUTS1 VBNC NJS VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* x to s2, 1 unit, 0.25 uA
XMT NT G5 VDDA VDDA sg13_hv_pmos w=6.67u l=20u ad=2.268p as=2.268p pd=14.02u ps=14.02u
XCT OUTS2 VBPC NT VDDA sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XJT NJT VBN VSS VSS sg13_hv_nmos w=1.75u l=70u ad=0.595p as=0.595p pd=4.18u ps=4.18u
XKT OUTS2 VBNC NJT VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* dump: input in phase 1, copier drain in phase 2
XMD DUMP DUMP VDDA VDDA sg13_hv_pmos w=2.7u l=2u ad=0.92p as=0.92p pd=6.08u ps=6.08u
XJD NJD VBN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XKD DUMP VBNC NJD VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* estimated wire loads
XW1 A VSS cparasitic c=10f
XW2 D5 VSS cparasitic c=5f
XW3 IN VSS cparasitic c=10f
XW4 G1 VSS cparasitic c=2f
XW5 G5 VSS cparasitic c=10f
XW6 N1 VSS cparasitic c=5f
XW7 N5 VSS cparasitic c=5f
XW8 NY VSS cparasitic c=5f
XW9 NS VSS cparasitic c=5f
XW10 NT VSS cparasitic c=5f
XW11 NJ1 VSS cparasitic c=5f
XW12 NJ5 VSS cparasitic c=5f
XW13 NJY VSS cparasitic c=5f
XW14 NJS VSS cparasitic c=5f
XW15 NJT VSS cparasitic c=5f
XW16 NJD VSS cparasitic c=5f
XW17 DUMP VSS cparasitic c=5f
.ends lq_sh
