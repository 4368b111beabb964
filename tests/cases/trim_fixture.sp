* Stand-in fixture for the trim bench
.param fs=50k tclk=20u iin_dc=0 trim_code=0 vstep=0 tsupply=1
Vdda vdda 0 pwl(0 {vdd} {tsupply} {vdd} {tsupply+10u} {vdd+vstep})
Vmid vmid 0 pwl(0 {vdd/2} {tsupply} {vdd/2} {tsupply+10u} {(vdd+vstep)/2})
Vclk clk 0 PULSE(0 {vddd} {tclk} 10n 10n {0.5 / fs - 10n} {1 / fs})
Iin 0 iout {iin_dc}
VT4 trim4 0 {vddd*(1-sgn(trim_code))/2*abs(sgn(trim_code))}
VT3 trim3 0 {vddd*(floor(abs(trim_code)/8)-2*floor(abs(trim_code)/16))}
VT2 trim2 0 {vddd*(floor(abs(trim_code)/4)-2*floor(abs(trim_code)/8))}
VT1 trim1 0 {vddd*(floor(abs(trim_code)/2)-2*floor(abs(trim_code)/4))}
VT0 trim0 0 {vddd*(abs(trim_code)-2*floor(abs(trim_code)/2))}
Xtop vdda clk iout vmid trim4 trim3 trim2 trim1 trim0 standin_top
