# dac11 with one channel, which the matrix does not draw
kit = "ihp-sg13g2"
bits = 11
unary_bits = 6
binary_bits = 4
channels = 1
# binary branch current, two unit devices, 8 LSB: "sized" lets the sizing choose it
unit_current = "sized"
supply = "1.2 V"
supply_judged = "1.08 V"
output_low = "0.5 V"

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
