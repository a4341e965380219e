# a sizing for tests: the unit and devices of the plan's headroom probe and a short ladder resistor. The tests add the [sources] table with emesizer::sizing::Sources.
[unit]
stack = 1
w = "1.5 um"
l = "8 um"
current = "2 uA"

[ladder]
w = "0.5 um"
l = "10 um"

[cascode]
w = "4 um"
l = "0.5 um"

[switch]
w = "2 um"
l = "0.13 um"

[logic]
nmos_w = "0.5 um"
pmos_w = "1 um"
l = "0.13 um"

[bias]
mirror_w = "2 um"
mirror_l = "2 um"
diode_w = "0.5 um"
diode_l = "10 um"
diode_stack = 1
