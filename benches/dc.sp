dac_cell output compliance: the steered cell current with its output at VDD and at the lowest output voltage

* rendered by emesizer build: @iref@ is the reference current of one U, @vout_low@ the lowest output voltage
.param vlow = @vout_low@
.param high_p = 1
.param high_n = 1
.param sign = 1

vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF @iref@
vt T 0 {vdd}
vs S 0 {sign*vdd}
voutp OUTP 0 {high_p*vdd + (1 - high_p)*vlow}
voutn OUTN 0 {high_n*vdd + (1 - high_n)*vlow}
vdump DUMP 0 {vdd}
xdut OUTP OUTN DUMP T S IREF VDD VSS dac_cell

.control
set num_threads=1

* each op makes a new plot, so the currents are carried in variables
* steered to OUTP, OUTN held at VDD
op
set outp_high = "$&i(voutp)"
alterparam high_p = 0
reset
op
set outp_low = "$&i(voutp)"

* steered to OUTN, OUTP held at VDD
alterparam sign = 0
alterparam high_p = 1
reset
op
set outn_high = "$&i(voutn)"
alterparam high_n = 0
reset
op
set outn_low = "$&i(voutn)"

let droop_p = 100*abs($outp_high - $outp_low)/abs($outp_high)
let droop_n = 100*abs($outn_high - $outn_low)/abs($outn_high)
let droop = droop_p
if droop_n > droop_p
  let droop = droop_n
end
let outp_high_ua = -1e6*$outp_high
let outp_low_ua = -1e6*$outp_low
let outn_high_ua = -1e6*$outn_high
let outn_low_ua = -1e6*$outn_low
echo "outp_high_ua = $&outp_high_ua"
echo "outp_low_ua = $&outp_low_ua"
echo "outn_high_ua = $&outn_high_ua"
echo "outn_low_ua = $&outn_low_ua"
echo "droop_outp_pct = $&droop_p"
echo "droop_outn_pct = $&droop_n"
echo "droop_pct = $&droop"
.endc
.end
