driver current per code, data and replica pad voltages

.include ../../build/netlist/predriver.spice
.include ../../build/netlist/driver.spice

* SUPPLIES AND BIAS
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Iref vdd iref 100u

* CODE
* The code is swept as a voltage and split into bits here, so one dc run covers all 64 codes.
Vcode code 0 0
Bbit5 code5 0 V = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bbit4 code4 0 V = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bbit3 code3 0 V = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bbit2 code2 0 V = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bbit1 code1 0 V = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bbit0 code0 0 V = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
Vtx tx_en 0 {vdd}
Vdata data 0 0

* DEVICE UNDER TEST
Xpre data tx_en code5 code4 code3 code2 code1 code0 g5 g4 g3 g2 g1 g0 vdd 0 predriver
Xdrv pad g5 g4 g3 g2 g1 g0 iref 0 driver

* PAD HELD BELOW VDDQ
* Vdrop is 0.2 V for the replica (25 ohm) and 0.4 V for the data driver (50 ohm).
Vdrop vddq pad 0.4

.control
set num_threads=1
dc vcode 0 63 1 vdrop 0.2 0.4 0.2

* SPLIT THE SWEEP
let ipad = i(vdrop)
let irep = ipad[0,63]
let idata = ipad[64,127]

* UNIT AND FULL SCALE
let unit_ua = idata[1]*1e6
let full_ma = idata[63]*1e3

* CODE FOR 8 MA
let code8 = -1
let k = 1
while k < 64
  if idata[k] >= 8e-3
    let code8 = k - 1 + (8e-3 - idata[k-1])/(idata[k] - idata[k-1])
    break
  end
  let k = k + 1
end

* SMALLEST STEP
let step_min = 1
let k = 1
while k < 64
  let step = idata[k] - idata[k-1]
  if step < step_min
    let step_min = step
  end
  let k = k + 1
end
let step_min_ua = step_min*1e6

* REPLICA AGAINST DATA, CODES 40 TO 56
let mismatch = 0
let k = 40
while k < 57
  let diff = abs(irep[k]/idata[k] - 1)*100
  if diff > mismatch
    let mismatch = diff
  end
  let k = k + 1
end

echo "unit_current_ua = $&unit_ua"
echo "full_scale_ma = $&full_ma"
echo "code_8ma = $&code8"
echo "current_step_min_ua = $&step_min_ua"
echo "replica_mismatch_pct = $&mismatch"
.endc

.end
