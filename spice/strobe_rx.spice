.subckt strobe_rx DQS_T DQS_C odt_en_b
+ sel_even[10] sel_even[9] sel_even[8] sel_even[7] sel_even[6] sel_even[5] sel_even[4] sel_even[3] sel_even[2] sel_even[1] sel_even[0]
+ sel_odd[10] sel_odd[9] sel_odd[8] sel_odd[7] sel_odd[6] sel_odd[5] sel_odd[4] sel_odd[3] sel_odd[2] sel_odd[1] sel_odd[0]
+ wb[15] wb[14] wb[13] wb[12] wb[11] wb[10] wb[9] wb[8] wb[7] wb[6] wb[5] wb[4] wb[3] wb[2] wb[1] wb[0]
+ pol rst_n clk clk_b s2 s2_b s4 s4_b VDD VDDQ VSS

* PADS
Xpad_t DQS_T VDDQ VSS pad_esd
Xpad_c DQS_C VDDQ VSS pad_esd
Xterm_t DQS_T odt_en_b VDDQ VSS termination
Xterm_c DQS_C odt_en_b VDDQ VSS termination

* RECEIVERS
* Two equal paths, one for each DQS edge. Each carries its receiver's falling edge, so the
* clock tree builds both clk phases from rising mixer edges and no duty error builds up.
Xreceiver_t DQS_C DQS_T strobe_t VDD VSS strobe_receiver
Xreceiver_c DQS_T DQS_C strobe_c VDD VSS strobe_receiver

* DELAY LINE, DQS_T RISING
Xdelay_t0 strobe_t line_t[0] tap_t[0] VDD VSS delay_cell
Xdelay_t1 line_t[0] line_t[1] tap_t[1] VDD VSS delay_cell
Xdelay_t2 line_t[1] line_t[2] tap_t[2] VDD VSS delay_cell
Xdelay_t3 line_t[2] line_t[3] tap_t[3] VDD VSS delay_cell
Xdelay_t4 line_t[3] line_t[4] tap_t[4] VDD VSS delay_cell
Xdelay_t5 line_t[4] line_t[5] tap_t[5] VDD VSS delay_cell
Xdelay_t6 line_t[5] line_t[6] tap_t[6] VDD VSS delay_cell
Xdelay_t7 line_t[6] line_t[7] tap_t[7] VDD VSS delay_cell
Xdelay_t8 line_t[7] line_t[8] tap_t[8] VDD VSS delay_cell
Xdelay_t9 line_t[8] line_t[9] tap_t[9] VDD VSS delay_cell
Xdelay_t10 line_t[9] line_t[10] tap_t[10] VDD VSS delay_cell
Xdelay_t11 line_t[10] line_t[11] tap_t[11] VDD VSS delay_cell
Xdelay_t12 line_t[11] line_t[12] tap_t[12] VDD VSS delay_cell
Xdelay_t13 line_t[12] line_t[13] tap_t[13] VDD VSS delay_cell
Xdelay_t14 line_t[13] line_t[14] tap_t[14] VDD VSS delay_cell
Xdelay_t15 line_t[14] line_t[15] tap_t[15] VDD VSS delay_cell
Xdelay_t16 line_t[15] line_t[16] tap_t[16] VDD VSS delay_cell
Xdelay_t17 line_t[16] line_t[17] tap_t[17] VDD VSS delay_cell
Xdelay_t18 line_t[17] line_t[18] tap_t[18] VDD VSS delay_cell
Xdelay_t19 line_t[18] line_t[19] tap_t[19] VDD VSS delay_cell
Xdelay_t20 line_t[19] line_t[20] tap_t[20] VDD VSS delay_cell
Xdelay_t21 line_t[20] line_t[21] tap_t[21] VDD VSS delay_cell
Xselect_t tap_t[21] tap_t[20] tap_t[19] tap_t[18] tap_t[17] tap_t[16] tap_t[15] tap_t[14] tap_t[13] tap_t[12] tap_t[11] tap_t[10] tap_t[9] tap_t[8] tap_t[7] tap_t[6] tap_t[5] tap_t[4] tap_t[3] tap_t[2] tap_t[1] tap_t[0]
+ sel_even[10] sel_even[9] sel_even[8] sel_even[7] sel_even[6] sel_even[5] sel_even[4] sel_even[3] sel_even[2] sel_even[1] sel_even[0]
+ sel_odd[10] sel_odd[9] sel_odd[8] sel_odd[7] sel_odd[6] sel_odd[5] sel_odd[4] sel_odd[3] sel_odd[2] sel_odd[1] sel_odd[0]
+ even_t odd_t VDD VSS tap_select
Xmixer_t even_t odd_t
+ wb[15] wb[14] wb[13] wb[12] wb[11] wb[10] wb[9] wb[8] wb[7] wb[6] wb[5] wb[4] wb[3] wb[2] wb[1] wb[0]
+ mixed_t VDD VSS phase_mixer

* DELAY LINE, DQS_C RISING
Xdelay_c0 strobe_c line_c[0] tap_c[0] VDD VSS delay_cell
Xdelay_c1 line_c[0] line_c[1] tap_c[1] VDD VSS delay_cell
Xdelay_c2 line_c[1] line_c[2] tap_c[2] VDD VSS delay_cell
Xdelay_c3 line_c[2] line_c[3] tap_c[3] VDD VSS delay_cell
Xdelay_c4 line_c[3] line_c[4] tap_c[4] VDD VSS delay_cell
Xdelay_c5 line_c[4] line_c[5] tap_c[5] VDD VSS delay_cell
Xdelay_c6 line_c[5] line_c[6] tap_c[6] VDD VSS delay_cell
Xdelay_c7 line_c[6] line_c[7] tap_c[7] VDD VSS delay_cell
Xdelay_c8 line_c[7] line_c[8] tap_c[8] VDD VSS delay_cell
Xdelay_c9 line_c[8] line_c[9] tap_c[9] VDD VSS delay_cell
Xdelay_c10 line_c[9] line_c[10] tap_c[10] VDD VSS delay_cell
Xdelay_c11 line_c[10] line_c[11] tap_c[11] VDD VSS delay_cell
Xdelay_c12 line_c[11] line_c[12] tap_c[12] VDD VSS delay_cell
Xdelay_c13 line_c[12] line_c[13] tap_c[13] VDD VSS delay_cell
Xdelay_c14 line_c[13] line_c[14] tap_c[14] VDD VSS delay_cell
Xdelay_c15 line_c[14] line_c[15] tap_c[15] VDD VSS delay_cell
Xdelay_c16 line_c[15] line_c[16] tap_c[16] VDD VSS delay_cell
Xdelay_c17 line_c[16] line_c[17] tap_c[17] VDD VSS delay_cell
Xdelay_c18 line_c[17] line_c[18] tap_c[18] VDD VSS delay_cell
Xdelay_c19 line_c[18] line_c[19] tap_c[19] VDD VSS delay_cell
Xdelay_c20 line_c[19] line_c[20] tap_c[20] VDD VSS delay_cell
Xdelay_c21 line_c[20] line_c[21] tap_c[21] VDD VSS delay_cell
Xselect_c tap_c[21] tap_c[20] tap_c[19] tap_c[18] tap_c[17] tap_c[16] tap_c[15] tap_c[14] tap_c[13] tap_c[12] tap_c[11] tap_c[10] tap_c[9] tap_c[8] tap_c[7] tap_c[6] tap_c[5] tap_c[4] tap_c[3] tap_c[2] tap_c[1] tap_c[0]
+ sel_even[10] sel_even[9] sel_even[8] sel_even[7] sel_even[6] sel_even[5] sel_even[4] sel_even[3] sel_even[2] sel_even[1] sel_even[0]
+ sel_odd[10] sel_odd[9] sel_odd[8] sel_odd[7] sel_odd[6] sel_odd[5] sel_odd[4] sel_odd[3] sel_odd[2] sel_odd[1] sel_odd[0]
+ even_c odd_c VDD VSS tap_select
Xmixer_c even_c odd_c
+ wb[15] wb[14] wb[13] wb[12] wb[11] wb[10] wb[9] wb[8] wb[7] wb[6] wb[5] wb[4] wb[3] wb[2] wb[1] wb[0]
+ mixed_c VDD VSS phase_mixer

* CLOCK TREE
Xtree mixed_t mixed_c pol clk clk_b VDD VSS strobe_clock_tree
* clock wire to the eight slicer pairs, about 300 um each
c_wire_clk clk VSS 40f
c_wire_clk_b clk_b VSS 40f

* STROBE DIVIDERS
Xdivide2 clk clk_b rst_n s2 s2_b VDD VSS clock_divider
Xdivide4 s2_b s2 rst_n s4 s4_b VDD VSS clock_divider

.ends strobe_rx
