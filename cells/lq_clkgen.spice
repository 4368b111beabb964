* lq_clkgen: two-phase non-overlapping clock with delayed phases, an init phase after enable, parked high
.subckt lq_clkgen VDDC VSS CLK EN P1 P1B P1D P1DB P2 P2B P2D P2DB

* inputs
XM01 CLKB CLK VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM02 CLKB CLK VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM03 ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM04 ENB EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* init timer: every switch stays closed for 30 to 60 us after enable, so each memory starts as a
* diode on its own node and the bias settles before the clock runs. 0.2 uA into 7 pF.
XM05 TC ENB VDDC VDDC sg13_hv_pmos w=0.5u l=150u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM06 TC ENB VSS VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC05 TC VSS cap_cmim w=70u l=70u
XM07 INIT TC VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM08 INIT TC VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM09 INITB INIT VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM10 INITB INIT VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* run = EN and not INIT
XM11 RUNB EN N11 VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM12 N11 INITB VSS VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM13 RUNB EN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM14 RUNB INITB VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM15 RUN RUNB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM16 RUN RUNB VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PH1 = NOR(CLKB, PH2D)
XM21 PH1 CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM22 PH1 PH2D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM23 N23 CLKB VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM24 PH1 PH2D N23 VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PH2 = NOR(CLK, PH1D)
XM31 PH2 CLK VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM32 PH2 PH1D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM33 N33 CLK VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM34 PH2 PH1D N33 VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* phase delays, 55 to 90 ns over the corners: a long-channel inverter into a MOS capacitor
* They set the non-overlap, since each NOR waits for the other phase's delayed copy to fall.
XM41 PH1S PH1 VSS VSS sg13_hv_nmos w=0.5u l=30u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM42 PH1S PH1 VDDC VDDC sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC41 VSS PH1S VSS VSS sg13_hv_nmos w=6u l=8u ad=2.04p as=2.04p pd=12.7u ps=12.7u
XM43 PH1D PH1S VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM44 PH1D PH1S VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM45 PH1DN PH1D VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM46 PH1DN PH1D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM51 PH2S PH2 VSS VSS sg13_hv_nmos w=0.5u l=30u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM52 PH2S PH2 VDDC VDDC sg13_hv_pmos w=1u l=15u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC51 VSS PH2S VSS VSS sg13_hv_nmos w=6u l=8u ad=2.04p as=2.04p pd=12.7u ps=12.7u
XM53 PH2D PH2S VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM54 PH2D PH2S VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM55 PH2DN PH2D VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM56 PH2DN PH2D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PH1B, PH2B for the true outputs
XM61 PH1B PH1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM62 PH1B PH1 VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM63 PH2B PH2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM64 PH2B PH2 VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* true outputs, high unless running in that phase (parked and init: high)
XO11 P1 RUN NO11 VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO12 NO11 PH1B VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO13 P1 RUN VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO14 P1 PH1B VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO21 P2 RUN NO21 VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO22 NO21 PH2B VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO23 P2 RUN VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO24 P2 PH2B VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* complement outputs, not(EN and (phase or INIT)): low in init, high when parked
XO51 P1B EN NO51 VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO52 NO51 PH1 VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO53 NO51 INIT VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO54 P1B EN VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO55 P1B PH1 NO55 VDDC sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XO56 NO55 INIT VDDC VDDC sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XO61 P2B EN NO61 VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO62 NO61 PH2 VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO63 NO61 INIT VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO64 P2B EN VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO65 P2B PH2 NO65 VDDC sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XO66 NO65 INIT VDDC VDDC sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* steering pairs: each output falls at once and rises only after the delayed copy of its input,
* so a steering switch always closes before its partner opens and no drain node floats.
* pair 1: S = PH1 or PH1D or its copy a few ns late, or INIT: on from the start of
* phase 1 until just after the other phase has started
XS1DAN PH1DA PH1D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1DAP PH1DA PH1D VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1DBN PH1DB2 PH1DA VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1DBP PH1DB2 PH1DA VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1O0 S1N PH1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1O1 S1N PH1D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1O2 S1N PH1DB2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1O3 S1N INIT VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1P0 S1M0 PH1 VDDC VDDC sg13_hv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XS1P1 S1M1 PH1D S1M0 VDDC sg13_hv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XS1P2 S1M2 PH1DB2 S1M1 VDDC sg13_hv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XS1P3 S1N INIT S1M2 VDDC sg13_hv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XS1I1N S1A S1N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1I1P S1A S1N VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1I2N S1AN S1A VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1I2P S1AN S1A VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1I3N S1AD S1AN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1I3P S1AD S1AN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1I4N S1ND S1AD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1I4P S1ND S1AD VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG1DA G1DX S1A G1DM VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG1DB G1DM S1AD VSS VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG1DC G1DX S1A VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG1DD G1DX S1AD VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG1BA G1BX S1AN G1BM VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG1BB G1BM S1ND VSS VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG1BC G1BX S1AN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG1BD G1BX S1ND VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* outputs, high when parked
XO1DA P1D EN O1DM VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO1DB O1DM G1DX VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO1DC P1D EN VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO1DD P1D G1DX VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO1BA P1DB EN O1BM VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO1BB O1BM G1BX VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO1BC P1DB EN VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO1BD P1DB G1BX VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pair 2: S = PH2 or PH2D or its copy a few ns late, or INIT: on from the start of
* phase 2 until just after the other phase has started
XS2DAN PH2DA PH2D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2DAP PH2DA PH2D VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2DBN PH2DB2 PH2DA VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2DBP PH2DB2 PH2DA VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2O0 S2N PH2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2O1 S2N PH2D VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2O2 S2N PH2DB2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2O3 S2N INIT VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2P0 S2M0 PH2 VDDC VDDC sg13_hv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XS2P1 S2M1 PH2D S2M0 VDDC sg13_hv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XS2P2 S2M2 PH2DB2 S2M1 VDDC sg13_hv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XS2P3 S2N INIT S2M2 VDDC sg13_hv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XS2I1N S2A S2N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2I1P S2A S2N VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2I2N S2AN S2A VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2I2P S2AN S2A VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2I3N S2AD S2AN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2I3P S2AD S2AN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2I4N S2ND S2AD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2I4P S2ND S2AD VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG2DA G2DX S2A G2DM VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG2DB G2DM S2AD VSS VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG2DC G2DX S2A VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG2DD G2DX S2AD VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG2BA G2BX S2AN G2BM VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG2BB G2BM S2ND VSS VSS sg13_hv_nmos w=1u l=0.6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG2BC G2BX S2AN VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XG2BD G2BX S2ND VDDC VDDC sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* outputs, high when parked
XO2DA P2D EN O2DM VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO2DB O2DM G2DX VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO2DC P2D EN VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO2DD P2D G2DX VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO2BA P2DB EN O2BM VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO2BB O2BM G2BX VSS VSS sg13_hv_nmos w=2u l=0.6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO2BC P2DB EN VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XO2BD P2DB G2BX VDDC VDDC sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* estimated wire loads, 5 fF a node and 20 fF on each phase line
XW0 CLKB VSS cparasitic c=5f
XW1 ENB VSS cparasitic c=5f
XW2 TC VSS cparasitic c=5f
XW3 INIT VSS cparasitic c=5f
XW4 INITB VSS cparasitic c=5f
XW5 RUNB VSS cparasitic c=5f
XW6 N11 VSS cparasitic c=5f
XW7 RUN VSS cparasitic c=5f
XW8 PH1 VSS cparasitic c=5f
XW9 PH2D VSS cparasitic c=5f
XW10 N23 VSS cparasitic c=5f
XW11 PH2 VSS cparasitic c=5f
XW12 PH1D VSS cparasitic c=5f
XW13 N33 VSS cparasitic c=5f
XW14 PH1S VSS cparasitic c=5f
XW15 PH1DN VSS cparasitic c=5f
XW16 PH2S VSS cparasitic c=5f
XW17 PH2DN VSS cparasitic c=5f
XW18 PH1B VSS cparasitic c=5f
XW19 PH2B VSS cparasitic c=5f
XW20 NO11 VSS cparasitic c=5f
XW21 NO21 VSS cparasitic c=5f
XW22 NO51 VSS cparasitic c=5f
XW23 NO55 VSS cparasitic c=5f
XW24 NO61 VSS cparasitic c=5f
XW25 NO65 VSS cparasitic c=5f
XW26 PH1DA VSS cparasitic c=5f
XW27 PH1DB2 VSS cparasitic c=5f
XW28 S1N VSS cparasitic c=5f
XW29 S1M0 VSS cparasitic c=5f
XW30 S1M1 VSS cparasitic c=5f
XW31 S1M2 VSS cparasitic c=5f
XW32 S1A VSS cparasitic c=5f
XW33 S1AN VSS cparasitic c=5f
XW34 S1AD VSS cparasitic c=5f
XW35 S1ND VSS cparasitic c=5f
XW36 G1DX VSS cparasitic c=5f
XW37 G1DM VSS cparasitic c=5f
XW38 G1BX VSS cparasitic c=5f
XW39 G1BM VSS cparasitic c=5f
XW40 O1DM VSS cparasitic c=5f
XW41 O1BM VSS cparasitic c=5f
XW42 PH2DA VSS cparasitic c=5f
XW43 PH2DB2 VSS cparasitic c=5f
XW44 S2N VSS cparasitic c=5f
XW45 S2M0 VSS cparasitic c=5f
XW46 S2M1 VSS cparasitic c=5f
XW47 S2M2 VSS cparasitic c=5f
XW48 S2A VSS cparasitic c=5f
XW49 S2AN VSS cparasitic c=5f
XW50 S2AD VSS cparasitic c=5f
XW51 S2ND VSS cparasitic c=5f
XW52 G2DX VSS cparasitic c=5f
XW53 G2DM VSS cparasitic c=5f
XW54 G2BX VSS cparasitic c=5f
XW55 G2BM VSS cparasitic c=5f
XW56 O2DM VSS cparasitic c=5f
XW57 O2BM VSS cparasitic c=5f
XWP0 P1 VSS cparasitic c=20f
XWP1 P1B VSS cparasitic c=20f
XWP2 P1D VSS cparasitic c=20f
XWP3 P1DB VSS cparasitic c=20f
XWP4 P2 VSS cparasitic c=20f
XWP5 P2B VSS cparasitic c=20f
XWP6 P2D VSS cparasitic c=20f
XWP7 P2DB VSS cparasitic c=20f
.ends lq_clkgen
