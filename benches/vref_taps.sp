vref ladder taps and vref_select settling

.include ../build/netlist/vref_ladder.spice
.include ../build/netlist/vref_select.spice
.include ../build/netlist/slicer_pair.spice

* SUPPLIES
* Rails are not named vdd and vddq. ngspice replaces a node that has the name of a
* parameter when it is the 100th or later node of an instance line, and both cells here are wider.
vdd vdd_rail 0 {vdd}
vddq vddq_rail 0 {vddq}
vss vss 0 0

* LADDER AND ONE SELECTOR
xladder
+ t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113 t112 t111 t110 
+ t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94 t93 t92 t91 t90 
+ t89 t88 t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68 
+ t67 t66 t65 t64 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 
+ t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 
+ t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vddq_rail vss vref_ladder

xselect
+ t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113 t112 t111 t110 
+ t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96 t95 t94 t93 t92 t91 t90 
+ t89 t88 t87 t86 t85 t84 t83 t82 t81 t80 t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68 
+ t67 t66 t65 t64 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 
+ t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 
+ t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ c6 c5 c4 c3 c2 c1 c0 vref vdd_rail vss vref_select

* SLICER LOAD
* The slicer clocks are held, so vref sees the slicer input capacitance without kickback.
xslicer din vref t64 clk_held clk_b_held q_r q_f vdd_rail vss slicer_pair
vdin din_drive 0 {vddq - 0.2}
rdin din_drive din 50
vclk clk_held 0 0
vclkb clk_b_held 0 {vdd}

* CODE SEQUENCE
* Codes 0 127 0 64 63 85 42 1, one every 200 ns with 100 ps edges through 50 ohm.
.param tr=100p
vb6 b6 0 pwl(0 0 200n 0 {200n+tr} {vdd} 400n {vdd} {400n+tr} 0 600n 0 {600n+tr} {vdd}
+ 800n {vdd} {800n+tr} 0 1000n 0 {1000n+tr} {vdd} 1200n {vdd} {1200n+tr} 0)
vb5 b5 0 pwl(0 0 200n 0 {200n+tr} {vdd} 400n {vdd} {400n+tr} 0 800n 0 {800n+tr} {vdd}
+ 1000n {vdd} {1000n+tr} 0 1200n 0 {1200n+tr} {vdd} 1400n {vdd} {1400n+tr} 0)
vb4 b4 0 pwl(0 0 200n 0 {200n+tr} {vdd} 400n {vdd} {400n+tr} 0 800n 0 {800n+tr} {vdd}
+ 1200n {vdd} {1200n+tr} 0)
vb3 b3 0 pwl(0 0 200n 0 {200n+tr} {vdd} 400n {vdd} {400n+tr} 0 800n 0 {800n+tr} {vdd}
+ 1000n {vdd} {1000n+tr} 0 1200n 0 {1200n+tr} {vdd} 1400n {vdd} {1400n+tr} 0)
vb2 b2 0 pwl(0 0 200n 0 {200n+tr} {vdd} 400n {vdd} {400n+tr} 0 800n 0 {800n+tr} {vdd}
+ 1200n {vdd} {1200n+tr} 0)
vb1 b1 0 pwl(0 0 200n 0 {200n+tr} {vdd} 400n {vdd} {400n+tr} 0 800n 0 {800n+tr} {vdd}
+ 1000n {vdd} {1000n+tr} 0 1200n 0 {1200n+tr} {vdd} 1400n {vdd} {1400n+tr} 0)
vb0 b0 0 pwl(0 0 200n 0 {200n+tr} {vdd} 400n {vdd} {400n+tr} 0 800n 0 {800n+tr} {vdd}
+ 1200n {vdd} {1200n+tr} 0 1400n 0 {1400n+tr} {vdd})
r6 b6 c6 50
r5 b5 c5 50
r4 b4 c4 50
r3 b3 c3 50
r2 b2 c2 50
r1 b1 c1 50
r0 b0 c0 50

.options reltol=1e-4 klu

.control
set num_threads=1

* TAPS
op
let vtop = v(vddq_rail)
let top = (vtop - v(t0)) * 1000
let bottom = (vtop - v(t127)) * 1000
let ladder = -i(vddq) * 1e6
let k = 0
let smax = 0
let smin = 1000
while k < 127
  let kn = k + 1
  let step = (v(t$&k) - v(t$&kn)) * 1000
  if step > smax
    let smax = step
  end
  if step < smin
    let smin = step
  end
  let k = k + 1
end
let scale = 1.8 / vtop
let top_norm = top * scale
let bottom_norm = bottom * scale
echo "vref_top_mv = $&top"
echo "vref_bottom_mv = $&bottom"
echo "vref_top_at_1v8_mv = $&top_norm"
echo "vref_bottom_at_1v8_mv = $&bottom_norm"
echo "vref_step_max_mv = $&smax"
echo "vref_step_min_mv = $&smin"
echo "vref_ladder_ua = $&ladder"

* Static tap voltages are kept as strings because the transient below starts a new plot.
let static = v(t0)
set tap0 = "$&static"
let static = v(t127)
set tap127 = "$&static"
let static = v(t64)
set tap64 = "$&static"
let static = v(t63)
set tap63 = "$&static"
let static = v(t85)
set tap85 = "$&static"
let static = v(t42)
set tap42 = "$&static"
let static = v(t1)
set tap1 = "$&static"

* SELECT SETTLING
* vref is read 150 ns after each code change and compared with the static tap.
tran 1n 1.6u 0 1n
linearize v(vref)
let errors = vector(8)
let errors[0] = abs(v(vref)[150] - $tap0)
let errors[1] = abs(v(vref)[350] - $tap127)
let errors[2] = abs(v(vref)[550] - $tap0)
let errors[3] = abs(v(vref)[750] - $tap64)
let errors[4] = abs(v(vref)[950] - $tap63)
let errors[5] = abs(v(vref)[1150] - $tap85)
let errors[6] = abs(v(vref)[1350] - $tap42)
let errors[7] = abs(v(vref)[1550] - $tap1)
let full_scale = errors[1] * 1000
let select_error = vecmax(errors) * 1000
echo "vref_select_error_mv = $&select_error"
echo "vref_full_scale_error_mv = $&full_scale"

* RUN TIME
rusage totalcputime
.endc

.end
