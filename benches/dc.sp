dac_cell and dac_binary on one dac_bias: output compliance, ladder weights and current per U

* rendered by emesizer build: @iref@ is the reference current of the bias cell, @vout_low@ the lowest output voltage

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF @iref@
xbias IREF VBN VBC VDD VSS dac_bias

* unary cell, steered by S to OUTP or OUTN
vt T 0 {vdd}
vs S 0 {vdd}
voutp OUTP 0 {vdd}
voutn OUTN 0 {vdd}
vdump DUMP 0 {vdd}
xdut OUTP OUTN DUMP T S VBN VBC VDD VSS dac_cell

* binary segment, outputs and VREF held together at VDD or at the lowest output voltage
vb0 B0 0 0
vb1 B1 0 0
vb2 B2 0 0
vb3 B3 0 0
vsb SB 0 {vdd}
vbop BOUTP 0 {vdd}
vbon BOUTN 0 {vdd}
vref VREF 0 {vdd}
vbd BDUMP 0 {vdd}
xbin BOUTP BOUTN BDUMP B0 B1 B2 B3 SB VBN VBC VREF VDD VSS dac_binary

.control
set num_threads=1

* every point is an op of its own, with the sources changed by alter; a dc
* sweep over a step index, warm-started from point to point, failed to
* converge on the extracted netlist at ff_cold. Each op makes a new plot, so
* the results are carried in variables.
set low = @vout_low@
op
set high = "$&v(vdd)"

* unary cell steered to OUTP, OUTN held at VDD
set outp_high = "$&i(voutp)"
alter voutp dc = $low
op
set outp_low = "$&i(voutp)"
set outp_vlow = "$&v(outp)"

* unary cell steered to OUTN, OUTP held at VDD
alter vs dc = 0
alter voutp dc = $high
op
set outn_high = "$&i(voutn)"
alter voutn dc = $low
op
set outn_low = "$&i(voutn)"
set outn_vlow = "$&v(outn)"

* binary segment
@binary_steps@

let droop_p = 100*abs($outp_high - $outp_low)/abs($outp_high)
let droop_n = 100*abs($outn_high - $outn_low)/abs($outn_high)
let droop_cell = droop_p
if droop_n > droop_cell
  let droop_cell = droop_n
end

* highest output voltage of every point taken at the low level
let vout_low = $outp_vlow
let vlow_at = $outn_vlow
if vlow_at > vout_low
  let vout_low = vlow_at
end
@binary_figures@
let droop = droop_cell
if droop_binary > droop
  let droop = droop_binary
end

let u_unary = -$outp_low/4
let u_binary = -$b3_p_low/2
let per_u_mismatch = 100*(u_binary/u_unary - 1)
let outp_low_ua = -1e6*$outp_low
let b3_p_low_ua = -1e6*$b3_p_low
echo "cell_outp_low_ua = $&outp_low_ua"
echo "branch3_outp_low_ua = $&b3_p_low_ua"
echo "per_u_mismatch_pct = $&per_u_mismatch"
echo "droop_cell_pct = $&droop_cell"
echo "droop_binary_pct = $&droop_binary"
echo "droop_pct = $&droop"
echo "vout_low_v = $&vout_low"
.endc
.end
