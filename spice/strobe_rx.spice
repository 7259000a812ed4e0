.subckt strobe_rx DQS_T DQS_C odt_en_b
+ sel_even[6] sel_even[5] sel_even[4] sel_even[3] sel_even[2] sel_even[1] sel_even[0]
+ sel_odd[6] sel_odd[5] sel_odd[4] sel_odd[3] sel_odd[2] sel_odd[1] sel_odd[0]
+ wb[15] wb[14] wb[13] wb[12] wb[11] wb[10] wb[9] wb[8] wb[7] wb[6] wb[5] wb[4] wb[3] wb[2] wb[1] wb[0]
+ pol rst_n clk clk_b s2 s2_b s4 s4_b VDD VDDQ VSS

* PADS
Xpad_t DQS_T VDDQ VSS pad_esd
Xpad_c DQS_C VDDQ VSS pad_esd
Xterm_t DQS_T odt_en_b VDDQ VSS termination
Xterm_c DQS_C odt_en_b VDDQ VSS termination

* RECEIVER
Xreceiver DQS_T DQS_C strobe VDD VSS strobe_receiver

* DELAY LINE
Xdelay1 strobe tap[0] VDD VSS delay_cell
Xdelay2 tap[0] tap[1] VDD VSS delay_cell
Xdelay3 tap[1] tap[2] VDD VSS delay_cell
Xdelay4 tap[2] tap[3] VDD VSS delay_cell
Xdelay5 tap[3] tap[4] VDD VSS delay_cell
Xdelay6 tap[4] tap[5] VDD VSS delay_cell
Xdelay7 tap[5] tap[6] VDD VSS delay_cell
Xdelay8 tap[6] tap[7] VDD VSS delay_cell
Xdelay9 tap[7] tap[8] VDD VSS delay_cell
Xdelay10 tap[8] tap[9] VDD VSS delay_cell
Xdelay11 tap[9] tap[10] VDD VSS delay_cell
Xdelay12 tap[10] tap[11] VDD VSS delay_cell
Xdelay13 tap[11] tap[12] VDD VSS delay_cell
Xdelay14 tap[12] tap[13] VDD VSS delay_cell

* TAP SELECT AND MIXER
Xselect tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ sel_even[6] sel_even[5] sel_even[4] sel_even[3] sel_even[2] sel_even[1] sel_even[0]
+ sel_odd[6] sel_odd[5] sel_odd[4] sel_odd[3] sel_odd[2] sel_odd[1] sel_odd[0]
+ tap_even tap_odd VDD VSS tap_select
Xmixer tap_even tap_odd
+ wb[15] wb[14] wb[13] wb[12] wb[11] wb[10] wb[9] wb[8] wb[7] wb[6] wb[5] wb[4] wb[3] wb[2] wb[1] wb[0]
+ mixed VDD VSS phase_mixer

* CLOCK TREE
Xtree mixed pol clk clk_b VDD VSS strobe_clock_tree
* clock wire to the eight slicer pairs, about 300 um each
c_wire_clk clk VSS 40f
c_wire_clk_b clk_b VSS 40f

* STROBE DIVIDERS
Xdivide2 clk clk_b rst_n s2 s2_b VDD VSS clock_divider
Xdivide4 s2_b s2 rst_n s4 s4_b VDD VSS clock_divider

.ends strobe_rx
