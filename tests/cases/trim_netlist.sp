* Stand-in for the cells: an output offset of 71 nA at 27 C (falling with temperature) plus 10 nA/V of
* supply, and a 9 nA trim DAC whose 7 -> 8 carry is 0.5 LSB low. CLK high adds 1 uA/V, so a read taken
* outside the output phase is far off.
.subckt standin_top vdda clk iout vmid
Vref ref 0 1
Rtemp ref sense_temp 14.084507Meg tc1=2e-3
Vsense_temp sense_temp 0 0
Ftemp 0 iout Vsense_temp 1
Rsupply vdda sense_supply 100Meg
Vsense_supply sense_supply 0 0
Fsupply 0 iout Vsense_supply 1
Idac 0 iout {1n * (9 * trim_code - sgn(trim_code) * (abs(trim_code) >= 8 ? 4.5 : 0))}
Gclock 0 iout clk 0 1u
Rload iout vmid 400k
.ends
