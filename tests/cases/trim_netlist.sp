* Stand-in for the cells: an output offset of 71 nA at 27 C (falling with temperature) plus 10 nA/V of
* supply, and a 9 nA trim DAC on the five trim pins whose 7 -> 8 carry is 0.5 LSB low. CLK high adds
* 1 uA/V, so a read taken outside the output phase is far off.
.subckt standin_top vdda clk iout vmid t4 t3 t2 t1 t0
Vref ref 0 1
Rtemp ref sense_temp 14.084507Meg tc1=2e-3
Vsense_temp sense_temp 0 0
Ftemp 0 iout Vsense_temp 1
Rsupply vdda sense_supply 100Meg
Vsense_supply sense_supply 0 0
Fsupply 0 iout Vsense_supply 1
Bmag magnitude 0 V = (v(t3) > {vddd/2} ? 8 : 0) + (v(t2) > {vddd/2} ? 4 : 0) + (v(t1) > {vddd/2} ? 2 : 0) + (v(t0) > {vddd/2} ? 1 : 0)
Bdac 0 iout I = 1e-9 * (v(t4) > {vddd/2} ? -1 : 1) * (9 * v(magnitude) - (v(magnitude) > 7.5 ? 4.5 : 0))
Gclock 0 iout clk 0 1u
Rload iout vmid 400k
.ends
