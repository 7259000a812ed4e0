* MURVA strobe transmitter
.subckt strobe_tx ck800 ck800_b ck400 ck400_b ck200 ck200_b tx_en
+ code[5] code[4] code[3] code[2] code[1] code[0] iref_t iref_c DQS_T DQS_C VDD VDDQ VSS

* The serial order is txd0 txd4 txd2 txd6 txd1 txd5 txd3 txd7, so txd[7:4] high and
* txd[3:0] low send 0101 on DQS_T, and the inverse sends 1010 on DQS_C.
xtrue VDD VDD VDD VDD VSS VSS VSS VSS ck800 ck800_b ck400 ck400_b ck200 ck200_b tx_en
+ code[5] code[4] code[3] code[2] code[1] code[0] iref_t DQS_T VDD VDDQ VSS tx_slice
xcomplement VSS VSS VSS VSS VDD VDD VDD VDD ck800 ck800_b ck400 ck400_b ck200 ck200_b tx_en
+ code[5] code[4] code[3] code[2] code[1] code[0] iref_c DQS_C VDD VDDQ VSS tx_slice
.ends strobe_tx
