MURVA serializer tree timing, txd[7:0] to the predriver input

.include ../build/netlist/clock_input.spice
.include ../build/netlist/clock_divider.spice
.include ../build/netlist/serializer_mux.spice
.include ../build/netlist/serializer_final.spice
.include ../build/netlist/predriver.spice
.include ../build/netlist/driver.spice

.param tbit = 625p
.param tck800 = {2*tbit}
.param tstart = 5n           $ ckin rising edge that the dividers leave reset on
.param trelease = {tstart - 200p}
.param tedge_ck = 60p
.param tedge_data = 100p
.param tnominal = 1.8n      $ nominal words change in the middle of the window
* The logic launches txd on the ck200 fall at the serializers, and the flow signs off any change
* from 0.3 to 3.3 ns after it (flow/constraint.sdc).
.param tsweep_first = 0.3n
.param tsweep_last = 3.3n
.csparam tbit = {tbit}
.csparam tstart = {tstart}
.csparam trelease = {trelease}
.csparam tedge_data = {tedge_data}
.csparam tnominal = {tnominal}
.csparam tsweep_first = {tsweep_first}
.csparam tsweep_last = {tsweep_last}

* SUPPLIES
vdd VDD 0 {vdd}
vddq VDDQ 0 {vddq}
vss VSS 0 0

* CLOCKING
vckin ckin_src 0 pulse(0 {vdd} {tck800 - tedge_ck/2} {tedge_ck} {tedge_ck} {tck800/2 - tedge_ck} {tck800})
rckin ckin_src ckin 50
xinput ckin ck800 ck800_b VDD VSS clock_input

* Reset is released in the ck800 low phase, so all three dividers leave it on one edge.
vrst rst_src 0 pwl(0 0 {trelease - 30p} 0 {trelease + 30p} {vdd})
rrst rst_src rst_n 50
xdiv400 ck800 ck800_b rst_n ck400 ck400_b VDD VSS clock_divider
xdiv200 ck400 ck400_b rst_n ck200 ck200_b VDD VSS clock_divider
xdiv100 ck200 ck200_b rst_n ck100 ck100_b VDD VSS clock_divider
cload_ck100 ck100 VSS 16f    $ word clock into the logic

* TRANSMIT DATA
* Placeholders, the control block loads the PRBS7 words into them.
vtxd0 txd0_src 0 pwl(0 0 1n 0)
vtxd1 txd1_src 0 pwl(0 0 1n 0)
vtxd2 txd2_src 0 pwl(0 0 1n 0)
vtxd3 txd3_src 0 pwl(0 0 1n 0)
vtxd4 txd4_src 0 pwl(0 0 1n 0)
vtxd5 txd5_src 0 pwl(0 0 1n 0)
vtxd6 txd6_src 0 pwl(0 0 1n 0)
vtxd7 txd7_src 0 pwl(0 0 1n 0)
rtxd0 txd0_src txd0 200
rtxd1 txd1_src txd1 200
rtxd2 txd2_src txd2 200
rtxd3 txd3_src txd3 200
rtxd4 txd4_src txd4 200
rtxd5 txd5_src txd5 200
rtxd6 txd6_src txd6 200
rtxd7 txd7_src txd7 200

* 8:4 ON CK200
xmux_a0 txd0 txd1 ck200 ck200_b a0 VDD VSS serializer_mux
xmux_a1 txd2 txd3 ck200 ck200_b a1 VDD VSS serializer_mux
xmux_a2 txd4 txd5 ck200 ck200_b a2 VDD VSS serializer_mux
xmux_a3 txd6 txd7 ck200 ck200_b a3 VDD VSS serializer_mux

* 4:2 ON CK400
xmux_b0 a0 a1 ck400_b ck400 b0 VDD VSS serializer_mux
xmux_b1 a2 a3 ck400_b ck400 b1 VDD VSS serializer_mux

* 2:1 ON CK800
xmux_final b0 b1 ck800_b ck800 serial VDD VSS serializer_final

* PREDRIVER AND DRIVER
* Enabled at code 45 into a 50 ohm pull-up, as in mission mode.
xpredriver serial VDD VDD VSS VDD VDD VSS VDD g5 g4 g3 g2 g1 g0 VDD VSS predriver
xdriver pad g5 g4 g3 g2 g1 g0 iref VSS driver
iref VDD iref 100u
rpad VDDQ pad 50

.options klu

.control
set num_threads=1
let vsupply = @vdd[dc]
let vhalf = vsupply/2
let nnominal = 10
let nsweep = 16
let nwords = nnominal + nsweep
let nbits = 72
let tphase = tstart + 8*tbit

* PRBS7, x^7 + x^6 + 1, seed all ones
let prbs = vector(8*nwords)
let n = 0
while n < 8*nwords
  if n < 7
    let prbs[n] = 1
  else
    let prbs[n] = abs(prbs[n-6] - prbs[n-7])
  end
  let n = n + 1
end

* CK200 AT THE MUXES
* A short run finds the first ck200 fall after reset, so that each word can be launched at its
* own delay from the real edge.
save v(txd0) v(txd1) v(txd2) v(txd3) v(txd4) v(txd5) v(txd6) v(txd7) v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(serial)
save v(ck800) v(ck800_b) v(ck400) v(ck400_b) v(ck200) v(ck200_b) v(rst_n)
tran 4p $&tphase 0 4p
meas tran rise_first when v(ck200)=$&vhalf rise=1 from=$&trelease
meas tran fall_first when v(ck200)=$&vhalf fall=1 from=$&rise_first
let tfall = fall_first

* WORDS TO TXD
* Serial slot k of a word comes from txd[j] with j the 3-bit reversal of k. Word w goes out in
* the ck200 high phase from rise w. The nominal words change tnominal after the fall before that
* rise, and the swept words step from tsweep_first to tsweep_last after it.
compose slot values 0 4 2 6 1 5 3 7
let launch = vector(nwords)*0 + tnominal
let w = nnominal
while w < nwords
  let launch[w] = tsweep_first + (tsweep_last - tsweep_first)*(w - nnominal)/(nsweep - 1)
  let w = w + 1
end
foreach j 0 1 2 3 4 5 6 7
  let position = slot[$j]
  let wave = vector(4*nwords)
  let w = 0
  while w < nwords
    let tchange = tfall + 8*tbit*(w - 1) + launch[w]
    let wave[4*w] = tchange - tedge_data/2
    let wave[4*w+2] = tchange + tedge_data/2
    let wave[4*w+3] = vsupply*prbs[8*w + position]
    if w > 0
      let wave[4*w+1] = wave[4*w-1]
    else
      let wave[1] = wave[3]
    end
    let w = w + 1
  end
  alter @vtxd{$j}[pwl] = wave
  alter @vtxd{$j}[dc] = wave[1]
end
let tsweep = tfall + 8*tbit*(nnominal - 1) + tsweep_first - tedge_data
let tstop = tfall + 8*tbit*nwords + 4n
set sweep_begin = "$&tsweep"

tran 4p $&tstop 0 4p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata serializer.txt v(ck800) v(ck200) v(txd0) v(txd1) v(txd2) v(txd3) v(txd4) v(txd5) v(txd6) v(txd7) v(serial)

* CROSSINGS AT VDD/2
* Each net gets tc_NET (times) and dir_NET (+1 rising, -1 falling), found by bisection on
* a running count of threshold crossings to keep the control loops short.
foreach net txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 a0 a1 a2 a3 b0 b1 serial ck800 ck800_b ck400 ck400_b ck200 ck200_b
  let wave = v($net)
  let npts = length(wave)
  let above = wave gt vhalf
  let step = above[1,npts-1] - above[0,npts-2]
  let running = floor(avg(abs(step))*(vector(npts-1) + 1) + 0.5)
  let count = running[npts-2]
  let times = vector(count + 1)*0 - 1
  let dirs = vector(count + 1)*0
  let k = 1
  while k le count
    let lo = 0
    let hi = npts - 2
    while lo < hi
      let mid = floor((lo + hi)/2)
      if running[mid] ge k
        let hi = mid
      else
        let lo = mid + 1
      end
    end
    let times[k-1] = time[lo] + (vhalf - wave[lo])*(time[lo+1] - time[lo])/(wave[lo+1] - wave[lo])
    let dirs[k-1] = step[lo]
    let k = k + 1
  end
  let tc_$net = times
  let dir_$net = dirs
end

* SELECT MARGIN
* Every data crossing of the nominal words against the nearest edge of its own stage's select
* pair. The swept words are judged by their serial bits alone (murva/serializer.py).
compose stage values 0 0 0 0 0 0 0 0 1 1 1 1 2 2
let stage_margin = vector(3)*0 + 1
let tbegin = trelease
let tsweep = $sweep_begin
let index = 0
foreach net txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 a0 a1 a2 a3 b0 b1
  let level = stage[index]
  if level eq 0
    let edges = tc_ck200
    let edges_b = tc_ck200_b
  end
  if level eq 1
    let edges = tc_ck400
    let edges_b = tc_ck400_b
  end
  if level eq 2
    let edges = tc_ck800
    let edges_b = tc_ck800_b
  end
  let times = tc_$net
  let k = 0
  while k < length(times) - 1
    if (times[k] gt tbegin) and (times[k] lt tsweep)
      let gap = vecmin(abs(edges - times[k]))
      let gap_b = vecmin(abs(edges_b - times[k]))
      if gap_b lt gap
        let gap = gap_b
      end
      if gap lt stage_margin[level]
        let stage_margin[level] = gap
      end
    end
    let k = k + 1
  end
  let index = index + 1
end
let margin_ck200 = stage_margin[0]*1e12
let margin_ck400 = stage_margin[1]*1e12
let margin_ck800 = stage_margin[2]*1e12
let margin = vecmin(stage_margin)*1e12
echo "margin_ck200_ps = $&margin_ck200"
echo "margin_ck400_ps = $&margin_ck400"
echo "margin_ck800_ps = $&margin_ck800"
echo "serializer_margin_ps = $&margin"

* SERIAL OUTPUT
* The first serial bit (txd0 of the first word) leaves in the UI that opens on the second
* ck800 falling edge after the first rising edge out of reset.
let rising = (tc_ck800 gt trelease)*(dir_ck800 gt 0)
let tedge0 = vecmin(tc_ck800*rising + (1 - rising))
let tfirst = tedge0 + 3*tbit
let tlast = tfirst + nbits*tbit
let times = tc_serial
let dirs = dir_serial
let ncross = length(times) - 1

* output delay against the ck800 edges
let delay_sum = 0
let delay_count = 0
let k = 0
while k < ncross
  if times[k] gt tfirst
    let offset = times[k] - tedge0 - tbit*floor((times[k] - tedge0)/tbit)
    let delay_sum = delay_sum + offset
    let delay_count = delay_count + 1
  end
  let k = k + 1
end
let tdelay = 0
if delay_count gt 0
  let tdelay = delay_sum/delay_count
end

* bits sampled mid-UI against the PRBS7 stream
let errors = 0
let state = v(serial)[0] gt vhalf
let p = 0
let n = 0
while n < nbits
  let tsample = tfirst + (n + 0.5)*tbit + tdelay
  while (p < ncross) and (times[p] lt tsample)
    let state = dirs[p] gt 0
    let p = p + 1
  end
  if state ne prbs[n]
    let errors = errors + 1
  end
  let n = n + 1
end
echo "serial_bits = $&nbits"
echo "serial_errors = $&errors"

* UI width
let worst = 0
let previous = -1
let k = 0
while k < ncross
  if (times[k] gt tfirst) and (times[k] lt tlast + tdelay)
    if previous gt 0
      let interval = times[k] - previous
      let deviation = abs(interval - tbit*floor(interval/tbit + 0.5))
      if deviation gt worst
        let worst = deviation
      end
    end
    let previous = times[k]
  end
  let k = k + 1
end
let ui_error = 100*worst/tbit
echo "ui_error_pct = $&ui_error"

* RUN TIME
rusage totalcputime
.endc

.end
