* MURVA receive slice
.subckt rx_slice DQ odt_en_b vcode_r[6] vcode_r[5] vcode_r[4] vcode_r[3] vcode_r[2] vcode_r[1] vcode_r[0]
+ vcode_f[6] vcode_f[5] vcode_f[4] vcode_f[3] vcode_f[2] vcode_f[1] vcode_f[0]
+ clk clk_b s2 s2_b s4 s4_b rxd[7] rxd[6] rxd[5] rxd[4] rxd[3] rxd[2] rxd[1] rxd[0] vdd_rail vddq_rail VSS

* PAD AND TERMINATION
* The rails are not named vdd or vddq: ngspice takes such a name on a long instance line for the
* parameter of that name.
xpad DQ vddq_rail VSS pad_esd
xtermination DQ odt_en_b vddq_rail VSS termination

* VREF
xladder tap[127] tap[126] tap[125] tap[124] tap[123] tap[122] tap[121] tap[120] tap[119] tap[118] tap[117] 
+ tap[116] tap[115] tap[114] tap[113] tap[112] tap[111] tap[110] tap[109] tap[108] tap[107] tap[106] tap[105] 
+ tap[104] tap[103] tap[102] tap[101] tap[100] tap[99] tap[98] tap[97] tap[96] tap[95] tap[94] tap[93] tap[92] 
+ tap[91] tap[90] tap[89] tap[88] tap[87] tap[86] tap[85] tap[84] tap[83] tap[82] tap[81] tap[80] tap[79] 
+ tap[78] tap[77] tap[76] tap[75] tap[74] tap[73] tap[72] tap[71] tap[70] tap[69] tap[68] tap[67] tap[66] 
+ tap[65] tap[64] tap[63] tap[62] tap[61] tap[60] tap[59] tap[58] tap[57] tap[56] tap[55] tap[54] tap[53] 
+ tap[52] tap[51] tap[50] tap[49] tap[48] tap[47] tap[46] tap[45] tap[44] tap[43] tap[42] tap[41] tap[40] 
+ tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30] tap[29] tap[28] tap[27] 
+ tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18] tap[17] tap[16] tap[15] tap[14] 
+ tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]  vddq_rail 
+ VSS vref_ladder
xvref_r tap[127] tap[126] tap[125] tap[124] tap[123] tap[122] tap[121] tap[120] tap[119] tap[118] tap[117] 
+ tap[116] tap[115] tap[114] tap[113] tap[112] tap[111] tap[110] tap[109] tap[108] tap[107] tap[106] tap[105] 
+ tap[104] tap[103] tap[102] tap[101] tap[100] tap[99] tap[98] tap[97] tap[96] tap[95] tap[94] tap[93] tap[92] 
+ tap[91] tap[90] tap[89] tap[88] tap[87] tap[86] tap[85] tap[84] tap[83] tap[82] tap[81] tap[80] tap[79] 
+ tap[78] tap[77] tap[76] tap[75] tap[74] tap[73] tap[72] tap[71] tap[70] tap[69] tap[68] tap[67] tap[66] 
+ tap[65] tap[64] tap[63] tap[62] tap[61] tap[60] tap[59] tap[58] tap[57] tap[56] tap[55] tap[54] tap[53] 
+ tap[52] tap[51] tap[50] tap[49] tap[48] tap[47] tap[46] tap[45] tap[44] tap[43] tap[42] tap[41] tap[40] 
+ tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30] tap[29] tap[28] tap[27] 
+ tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18] tap[17] tap[16] tap[15] tap[14] 
+ tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0] 
+ vcode_r[6] vcode_r[5] vcode_r[4] vcode_r[3] vcode_r[2] vcode_r[1] vcode_r[0] vref_r vdd_rail VSS vref_select
xvref_f tap[127] tap[126] tap[125] tap[124] tap[123] tap[122] tap[121] tap[120] tap[119] tap[118] tap[117] 
+ tap[116] tap[115] tap[114] tap[113] tap[112] tap[111] tap[110] tap[109] tap[108] tap[107] tap[106] tap[105] 
+ tap[104] tap[103] tap[102] tap[101] tap[100] tap[99] tap[98] tap[97] tap[96] tap[95] tap[94] tap[93] tap[92] 
+ tap[91] tap[90] tap[89] tap[88] tap[87] tap[86] tap[85] tap[84] tap[83] tap[82] tap[81] tap[80] tap[79] 
+ tap[78] tap[77] tap[76] tap[75] tap[74] tap[73] tap[72] tap[71] tap[70] tap[69] tap[68] tap[67] tap[66] 
+ tap[65] tap[64] tap[63] tap[62] tap[61] tap[60] tap[59] tap[58] tap[57] tap[56] tap[55] tap[54] tap[53] 
+ tap[52] tap[51] tap[50] tap[49] tap[48] tap[47] tap[46] tap[45] tap[44] tap[43] tap[42] tap[41] tap[40] 
+ tap[39] tap[38] tap[37] tap[36] tap[35] tap[34] tap[33] tap[32] tap[31] tap[30] tap[29] tap[28] tap[27] 
+ tap[26] tap[25] tap[24] tap[23] tap[22] tap[21] tap[20] tap[19] tap[18] tap[17] tap[16] tap[15] tap[14] 
+ tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0] 
+ vcode_f[6] vcode_f[5] vcode_f[4] vcode_f[3] vcode_f[2] vcode_f[1] vcode_f[0] vref_f vdd_rail VSS vref_select

* SLICERS
xslicer DQ vref_r vref_f clk clk_b q_r q_f vdd_rail VSS slicer_pair

* 1:4 PER SLICER
* In time order a word is rxd3 rxd7 rxd1 rxd5 rxd2 rxd6 rxd0 rxd4: q_f carries the fall decision
* made half a strobe period before the rise decision that q_r carries.
xdes_r q_r s2 s2_b r_early r_late vdd_rail VSS deserializer
xdes_re r_early s4 s4_b rxd[7] rxd[6] vdd_rail VSS deserializer
xdes_rl r_late s4 s4_b rxd[5] rxd[4] vdd_rail VSS deserializer
xdes_f q_f s2 s2_b f_early f_late vdd_rail VSS deserializer
xdes_fe f_early s4 s4_b rxd[3] rxd[2] vdd_rail VSS deserializer
xdes_fl f_late s4 s4_b rxd[1] rxd[0] vdd_rail VSS deserializer
.ends rx_slice
