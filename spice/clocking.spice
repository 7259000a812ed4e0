* MURVA transmit clocking
.subckt clocking ckin rst_n ck800 ck800_b ck400 ck400_b ck200 ck200_b ck100 ck100_b VDD VSS

* BENCH CLOCK RECEIVER
xinput ckin ck800 ck800_b VDD VSS clock_input

* RIPPLE DIVIDERS
* One rst_n for all three; it must be released while ck800 is low, so every divider starts
* on the same ck800 rising edge.
xdiv400 ck800 ck800_b rst_n ck400 ck400_b VDD VSS clock_divider
xdiv200 ck400 ck400_b rst_n ck200 ck200_b VDD VSS clock_divider
xdiv100 ck200 ck200_b rst_n ck100 ck100_b VDD VSS clock_divider
.ends clocking
