dac_cell match of two unary cells on one shared bias

* rendered by emesizer build: @iref@ is the reference current of the bias cell, @vout_low@ the lowest output voltage

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF @iref@
xbias IREF VBN VBC VDD VSS dac_bias

* both cells steered to their own OUTP, held at the lowest output voltage
vt T 0 {vdd}
vs S 0 {vdd}
vout1 OUT1 0 @vout_low@
vout2 OUT2 0 @vout_low@
voff OFF 0 {vdd}
vdump DUMP 0 {vdd}
xcell1 OUT1 OFF DUMP T S VBN VBC VDD VSS dac_cell
xcell2 OUT2 OFF DUMP T S VBN VBC VDD VSS dac_cell

.control
set num_threads=1
op
let ratio = 100*(i(vout1)/i(vout2) - 1)
let cell1_ua = -1e6*i(vout1)
let cell2_ua = -1e6*i(vout2)
echo "ratio_pct = $&ratio"
echo "cell1_ua = $&cell1_ua"
echo "cell2_ua = $&cell2_ua"
.endc
.end
