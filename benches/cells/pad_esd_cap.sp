pad_esd capacitance at 1.6 V

.include ../../build/netlist/pad_esd.spice

* SUPPLIES
vddq vddq 0 {vddq}
vss vss 0 0

* PAD BIAS AND AC PROBE
vpad pad 0 dc 1.6 ac 1
xdut pad vddq vss pad_esd

.control
set num_threads=1
ac lin 1 100meg 100meg
let cpad = abs(imag(i(vpad))) / (2*pi*100e6)
let pad_cap = cpad * 1e15
echo "pad_cap_ff = $&pad_cap"

* RUN TIME
rusage totalcputime
.endc

.end
