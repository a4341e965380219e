# the unit of the plan's headroom probe, standing in for a sizing in tests
[unit]
stack = 1
w = "1.5 um"
l = "8 um"
current = "2 uA"
