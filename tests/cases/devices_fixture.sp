* stand-in fixture for the device bench: a few kit MOS under xtop, with the real fixture's parameters and pins
.param fs=50k tclk=20u tramp=5u en=1 trim_code=0
.param iin_dc=0 iin_amp=0 fin=1k tsig=0 istep=0 tstep=1

VDDA VDDA 0 pwl(0 0 {tramp} {vdd})
VCLK CLK 0 pulse(0 {vdd} {tclk} 10n 10n {0.5/fs-10n} {1/fs})
VEN EN 0 {vdd*en}
IBIAS VDDA IIN {2u*en+iin_dc}
ISIN VDDA IIN sin(0 {iin_amp} {fin} {tsig})
ISTEP VDDA IIN pwl(0 0 {tstep} 0 {tstep+10n} {istep})

.subckt standin_path VDDA VSS IIN P1
* NMOS diode and its mirror into a PMOS diode
XD IIN IIN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM OUT IIN VSS VSS sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL OUT OUT VDDA VDDA sg13_hv_pmos w=2u l=6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* a phase switch, never judged for headroom
XS OUT P1 SW VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
CSW SW VSS 10f
* a device held off, judged for rating only
XOFF OUT VSS VSS VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends standin_path

.subckt standin_top VDDA VSS CLK EN IIN
* clock to the phase line, through a thin-oxide inverter at the VDDA rail and an hv inverter
XIN P1B CLK VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIP P1B CLK VDDA VDDA sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XON P1 P1B VSS VSS sg13_hv_nmos w=0.5u l=0.6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XOP P1 P1B VDDA VDDA sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLV LVD EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
RLV VDDA LVD 10meg
XF VDDA VSS IIN P1 standin_path
.ends standin_top

XTOP VDDA 0 CLK EN IIN standin_top
