# dac11 with supply, supply_judged and output_low all at 1.0 V, which leaves the cell no headroom
kit = "ihp-sg13g2"
bits = 11
unary_bits = 6
binary_bits = 4
channels = 2
# binary branch current, two unit devices, 8 LSB: "sized" lets the sizing choose it
unit_current = "sized"
supply = "1.0 V"
supply_judged = "1.0 V"
output_low = "1.0 V"

[yield]
dnl = "0.5 LSB"
dnl_yield = "99 %"
inl = "1.0 LSB"
inl_yield = "95 %"
# mean plus and minus three sigma
gain_mismatch = "1 %"

[comparator]
offset_sigma = "5 mV"
decision_time = "1 ns"
decision_overdrive = "10 mV"

# the unit device is sized by emesizer size; these are fixed
[sizes.cascode]
w = "4 um"
l = "0.5 um"

[sizes.switch]
w = "2 um"
l = "0.13 um"

[sizes.logic]
nmos_w = "0.5 um"
pmos_w = "1 um"
l = "0.13 um"

# pmos mirror fingers of the cascode bias; the copy passes copy/diode of the current
[sizes.bias]
mirror_w = "1 um"
mirror_l = "1 um"
diode_fingers = 8
copy_fingers = 7

[sizes.bias.vbc_diode]
w = "0.7 um"
l = "2 um"
