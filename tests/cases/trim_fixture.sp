* Stand-in fixture for the trim bench
.param fs=50k iin_dc=0 trim_code=0
Vdda vdda 0 {vdd}
Vmid vmid 0 {vdd / 2}
Vclk clk 0 PULSE(0 {vddd} 1u 10n 10n {0.5 / fs - 10n} {1 / fs})
Iin 0 iout {iin_dc}
Xtop vdda clk iout vmid standin_top
