* lq_drvrail: drive rail VDDC for the clock generator, shifters and switch gates
* VDDC sits one PMOS threshold below VDDA, so it stays under the 3.3 V gate rating at 3.6 V and
* still above the switched nodes (VDDA - 1 V) at 3.0 V. The diode also serves the edge current.
.subckt lq_drvrail VDDA VSS VDDC EN

* drop of |V_T| + a little: 0.6 V at tt, 0.5 V fast and hot
XMD VDDC VDDC VDDA VDDA sg13_hv_pmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.7u ps=40.7u

* bleed, about 0.4 uA, keeps the diode biased when the logic is idle
XMB VDDC VDDC VSS VSS sg13_hv_nmos w=0.5u l=200u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* parked bleed, about 1.7 uA at slow_cold with EN low: the input pin is then held at VDDC and
* this takes up the sensor's 1 uA into the pin, which would otherwise lift VDDC above the gate
* rating. A bleed of that size always on (an NMOS diode of L = 40 um) left the clock bench at
* slow_cold without an operating point, so it is off while running.
XMP VSS EN VDDC VDDC sg13_hv_pmos w=0.5u l=12u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* decoupling for the clock generator's edges, about 15 pF
XC1 VDDC VSS cap_cmim w=100u l=100u
.ends lq_drvrail
