# a sizing for tests: the unit of the plan's headroom probe and a short ladder resistor. The tests add the [sources] table with emesizer::sizing::Sources.
[unit]
stack = 1
w = "1.5 um"
l = "8 um"
current = "2 uA"

[ladder]
w = "0.5 um"
l = "10 um"
