* MURVA transmit slice
.subckt tx_slice txd[7] txd[6] txd[5] txd[4] txd[3] txd[2] txd[1] txd[0]
+ ck800 ck800_b ck400 ck400_b ck200 ck200_b tx_en
+ code[5] code[4] code[3] code[2] code[1] code[0] iref DQ VDD VDDQ VSS

* 8:4 ON CK200
xmux_a0 txd[0] txd[1] ck200 ck200_b a0 VDD VSS serializer_mux
xmux_a1 txd[2] txd[3] ck200 ck200_b a1 VDD VSS serializer_mux
xmux_a2 txd[4] txd[5] ck200 ck200_b a2 VDD VSS serializer_mux
xmux_a3 txd[6] txd[7] ck200 ck200_b a3 VDD VSS serializer_mux

* 4:2 ON CK400
* Select on ck400_b: the ck200 stage's outputs change just after ck400 rises.
xmux_b0 a0 a1 ck400_b ck400 b0 VDD VSS serializer_mux
xmux_b1 a2 a3 ck400_b ck400 b1 VDD VSS serializer_mux

* 2:1 ON CK800
xmux_final b0 b1 ck800_b ck800 serial VDD VSS serializer_final

* OUTPUT
xpredriver serial tx_en code[5] code[4] code[3] code[2] code[1] code[0]
+ g[5] g[4] g[3] g[2] g[1] g[0] VDD VSS predriver
xdriver DQ g[5] g[4] g[3] g[2] g[1] g[0] iref VSS driver
xpad DQ VDDQ VSS pad_esd
.ends tx_slice
