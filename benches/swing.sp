calibrated swing into the bench 50 ohm load
.include ../build/netlist/calibration_target.spice
.include ../build/netlist/calibration_comparator.spice
.include ../build/netlist/predriver.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/pad_esd.spice
.include ../spice/calibration.spice

.csparam vdd_level = {vdd}
.csparam vddq_level = {vddq}

* SUPPLIES
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}

* IREF
.include include/iref_source.spice
xiref_target vdd iref_target iref_source
xiref_replica vdd iref_replica iref_source
xiref_data vdd iref_data iref_source

* CODE AND CONTROL LINES
* The control loop rewrites each code PWL, so that the line steps from the previous trial code to the next at 1 ns.
vcode5 code_drive5 0 pwl(0 0 1n 0)
vcode4 code_drive4 0 pwl(0 0 1n 0)
vcode3 code_drive3 0 pwl(0 0 1n 0)
vcode2 code_drive2 0 pwl(0 0 1n 0)
vcode1 code_drive1 0 pwl(0 0 1n 0)
vcode0 code_drive0 0 pwl(0 0 1n 0)
rcode5 code_drive5 code5 50
rcode4 code_drive4 code4 50
rcode3 code_drive3 code3 50
rcode2 code_drive2 code2 50
rcode1 code_drive1 code1 50
rcode0 code_drive0 code0 50
vcal_en cal_en_drive 0 dc 0
rcal_en cal_en_drive cal_en 50
vswap swap_drive 0 dc 0
rswap swap_drive swap 50
vtx_en tx_en_drive 0 dc 0
rtx_en tx_en_drive tx_en 50

* DECISION CLOCK
* One rising edge, 20 ns after the code step.
vclk clk_drive 0 pulse(0 {vdd} 21n 100p 100p 8.9n 40n)
rclk clk_drive cal_clk 50

* CALIBRATION LEVEL
rexternal vddq cal 25
xcal cal iref_target iref_replica code5 code4 code3 code2 code1 code0
+ cal_en cal_clk swap cal_high vdd vddq 0 calibration
csynchronizer cal_high 0 3f

* DATA DRIVER INTO THE BENCH LOAD
* Data starts low and the low level is read first. The driver bias takes a few hundred ns to recover
* after the legs switch on from idle, and reads about 1% high in the first 20 ns.
vdata data_drive 0 pwl(0 0 20n 0 20.1n {vdd})
rdata data_drive data 50
xdata_predriver data tx_en code5 code4 code3 code2 code1 code0
+ g5 g4 g3 g2 g1 g0 vdd 0 predriver
xdata_driver dq g5 g4 g3 g2 g1 g0 iref_data 0 driver
xdata_pad dq vddq 0 pad_esd
rload vddq dq 50

.options klu

.control
set num_threads=1
let high_level = vdd_level
let code_now = 0
let kick_max = 0
let decisions = 0

* CHOPPED SEARCH
* Successive approximation finds the highest code whose current still reads too small.
* With swap low that reading is cal_high = 1, with swap high it is cal_high = 0.
* Every decision is a 30 ns transient that starts from the settled previous code.
alter vcal_en dc = $&high_level
let pass = 0
repeat 2
  if pass = 0
    alter vswap dc = 0
  else
    alter vswap dc = $&high_level
  end
  let found = 0
  let weight = 32
  repeat 6
    let trial = found + weight

    let old5 = floor(code_now / 32) - 2 * floor(code_now / 64)
    let old4 = floor(code_now / 16) - 2 * floor(code_now / 32)
    let old3 = floor(code_now / 8) - 2 * floor(code_now / 16)
    let old2 = floor(code_now / 4) - 2 * floor(code_now / 8)
    let old1 = floor(code_now / 2) - 2 * floor(code_now / 4)
    let old0 = code_now - 2 * floor(code_now / 2)
    let new5 = floor(trial / 32) - 2 * floor(trial / 64)
    let new4 = floor(trial / 16) - 2 * floor(trial / 32)
    let new3 = floor(trial / 8) - 2 * floor(trial / 16)
    let new2 = floor(trial / 4) - 2 * floor(trial / 8)
    let new1 = floor(trial / 2) - 2 * floor(trial / 4)
    let new0 = trial - 2 * floor(trial / 2)
    let from5 = old5 * high_level
    let from4 = old4 * high_level
    let from3 = old3 * high_level
    let from2 = old2 * high_level
    let from1 = old1 * high_level
    let from0 = old0 * high_level
    let to5 = new5 * high_level
    let to4 = new4 * high_level
    let to3 = new3 * high_level
    let to2 = new2 * high_level
    let to1 = new1 * high_level
    let to0 = new0 * high_level
    alter @vcode5[pwl] = [ 0 $&from5 1n $&from5 1.1n $&to5 ]
    alter @vcode4[pwl] = [ 0 $&from4 1n $&from4 1.1n $&to4 ]
    alter @vcode3[pwl] = [ 0 $&from3 1n $&from3 1.1n $&to3 ]
    alter @vcode2[pwl] = [ 0 $&from2 1n $&from2 1.1n $&to2 ]
    alter @vcode1[pwl] = [ 0 $&from1 1n $&from1 1.1n $&to1 ]
    alter @vcode0[pwl] = [ 0 $&from0 1n $&from0 1.1n $&to0 ]

    tran 50p 30n 0 50p
    meas tran decision find v(cal_high) at=29.5n > /dev/null
    meas tran vtgt_before find v(xcal.vtgt) at=20.9n > /dev/null
    meas tran vtgt_high max v(xcal.vtgt) from=20.9n to=30n > /dev/null
    meas tran vtgt_low min v(xcal.vtgt) from=20.9n to=30n > /dev/null
    let decisions = decisions + 1

    if vtgt_high - vtgt_before > kick_max
      let kick_max = vtgt_high - vtgt_before
    end
    if vtgt_before - vtgt_low > kick_max
      let kick_max = vtgt_before - vtgt_low
    end

    let reads_high = decision > high_level / 2
    let too_small = reads_high * (1 - pass) + (1 - reads_high) * pass
    if too_small > 0.5
      let found = trial
    end
    let code_now = trial
    let weight = weight / 2

    * Drop the decision's plot, so a failed measure can never leave an old value behind.
    destroy tran1
  end
  if pass = 0
    let threshold_straight = found + 0.5
  else
    let threshold_swapped = found + 0.5
  end
  let pass = pass + 1
end
* The mean of the two thresholds is rounded to the nearer code, and a mean halfway between two
* codes goes to the lower one, as the calibration logic does.
let cal_code = floor((threshold_straight + threshold_swapped) / 2)

* SWING AT THE CALIBRATED CODE
alter vcal_en dc = 0
alter vtx_en dc = $&high_level
let bit5 = floor(cal_code / 32) - 2 * floor(cal_code / 64)
let bit4 = floor(cal_code / 16) - 2 * floor(cal_code / 32)
let bit3 = floor(cal_code / 8) - 2 * floor(cal_code / 16)
let bit2 = floor(cal_code / 4) - 2 * floor(cal_code / 8)
let bit1 = floor(cal_code / 2) - 2 * floor(cal_code / 4)
let bit0 = cal_code - 2 * floor(cal_code / 2)
let level5 = bit5 * high_level
let level4 = bit4 * high_level
let level3 = bit3 * high_level
let level2 = bit2 * high_level
let level1 = bit1 * high_level
let level0 = bit0 * high_level
alter @vcode5[pwl] = [ 0 $&level5 1n $&level5 ]
alter @vcode4[pwl] = [ 0 $&level4 1n $&level4 ]
alter @vcode3[pwl] = [ 0 $&level3 1n $&level3 ]
alter @vcode2[pwl] = [ 0 $&level2 1n $&level2 ]
alter @vcode1[pwl] = [ 0 $&level1 1n $&level1 ]
alter @vcode0[pwl] = [ 0 $&level0 1n $&level0 ]
tran 20p 40n 0 20p
meas tran dq_low avg v(dq) from=10n to=19.5n > /dev/null
meas tran dq_high avg v(dq) from=30n to=39.5n > /dev/null

let target = vddq_level - 0.2
let swing = (dq_high - dq_low) * 1000
let swing_error = abs(swing - 400) / 400 * 100
let asymmetry = abs((dq_high - target) - (target - dq_low)) * 1000
let kick = kick_max * 1000
echo "swing_mv = $&swing"
echo "swing_error_pct = $&swing_error"
echo "level_asymmetry_mv = $&asymmetry"
echo "cal_code = $&cal_code"
echo "threshold_straight = $&threshold_straight"
echo "threshold_swapped = $&threshold_swapped"
echo "decisions = $&decisions"
echo "vtgt_kick_mv = $&kick"

* RUN TIME
rusage totalcputime
.endc
.end
