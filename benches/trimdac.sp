* trimdac: output current of lq_trimdac at every code, and its settling after each code change
* Block testbench: the DAC with the real lq_bias, drive rail and shifters, OUT held near VMID by
* an ideal source that reads its current.

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}

* bias reference as in the fixture
IBIAS VDDA IBIAS 1u
RBIAS VDDA IBIAS 100meg
CBIAS IBIAS 0 2p

* EN at 10 us with a 10 ns edge, then the codes of trimdac_codes.inc
VEN EN 0 pwl(0 0 10u 0 10.01u {vddd})
.include trimdac_codes.inc

XRAIL VDDA 0 VDDC ENH lq_drvrail
XLEN VDDD VDDC 0 EN ENH lq_lvlup
XLT4 VDDD VDDC 0 TRIM4 T4 lq_lvlup
XBI VDDA 0 VDDC IBIAS ENH VBN VBNC VBPC VBPM lq_bias
XDAC VDDA 0 VDDC ENH VBN VBNC VBPC T4 TRIM3 TRIM2 TRIM1 TRIM0 OUT lq_trimdac

* current out of the DAC into VOUT is the current sourced at the pin
VOUT OUT 0 {vdd/2}
.save i(vout) v(xdac.sum) v(xdac.d3) v(xdac.d0) v(vddc)

.control
set num_threads=1
tran 0.5u 1960u
rusage everything

* codes in slot order, as in trimdac_codes.inc: 0 to 15, then -15 to 0
let codes = vector(32)
let start = vector(32)
let k = 0
while k < 16
  let codes[k] = k
  let codes[k + 16] = k - 15
  let k = k + 1
end
let start = 100e-6 + 60e-6*(vector(32) - 1)
let start[0] = 0

* each code's current is the mean of the last 4 us of its slot; settling is the last time the
* current leaves a band of 1 nA or 0.1 nA around it
let current_na = vector(32)
let settle_us = vector(32)
let fine_us = vector(32)
let k = 0
while k < 32
  let t0 = start[k]
  let t1 = t0 + 60e-6
  if k = 0
    let t1 = 100e-6
  end
  let ta = t1 - 4e-6
  meas tran level avg i(vout) from=$&ta to=$&t1
  let current_na[k] = level*1e9
  let error = abs(i(vout) - level)
  if k > 0
    let after = t0
    let after_fine = t0
    meas tran after when error=1e-9 fall=last from=$&t0 to=$&t1
    meas tran after_fine when error=1e-10 fall=last from=$&t0 to=$&t1
    let settle_us[k] = (after - t0)*1e6
    let fine_us[k] = (after_fine - t0)*1e6
  end
  let code = codes[k]
  let value = current_na[k]
  let s1 = settle_us[k]
  let s2 = fine_us[k]
  echo "code $&code current_na $&value settle_us $&s1 within 1 nA, $&s2 within 0.1 nA"
  let k = k + 1
end

* LSB from the end points; DNL at the 7 to 8 carry on either sign
let lsb_na = (current_na[15] - current_na[16])/30
let dnl_pos = (current_na[8] - current_na[7])/lsb_na - 1
let dnl_neg = (current_na[24] - current_na[23])/lsb_na - 1
let zero_na = current_na[0]
let zero_end_na = current_na[31]
let settle_max_us = vecmax(settle_us)
let fine_max_us = vecmax(fine_us)
echo "lsb_na = $&lsb_na"
echo "dnl_7_8_pos_lsb = $&dnl_pos"
echo "dnl_7_8_neg_lsb = $&dnl_neg"
echo "code0_na = $&zero_na (first slot), $&zero_end_na (last slot)"
echo "settle_max_us = $&settle_max_us (1 nA), $&fine_max_us (0.1 nA)"
.endc
.end
