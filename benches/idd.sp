* idd: supply current at zero input, fs = 50 kHz, averaged over 10 cycles after 20
.include fixture.sp
.param fs=50k
.save i(vdda) i(vddd) v(iout) v(vmid)
.tran 0.5u 640u
.meas tran ianalog avg i(vdda) from=440u to=640u
.meas tran icore avg i(vddd) from=440u to=640u
.meas tran vload avg par('v(iout)-v(vmid)') from=440u to=640u
* the 1 uA reference is drawn from VDDA by the fixture and is counted; the ADC load current is not
.meas tran idd_ua param='(-ianalog-icore-vload/400e3)*1e6'
.end
