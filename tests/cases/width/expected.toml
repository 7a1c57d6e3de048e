# Width in sites that each case must reach, from a hand count of its fingers, contacts and gaps.
stacked_inverter = 3
unequal_inverter = 3
long_gates = 5
c2mos_stage = 4
stack3_inverter = 4
taper_stack = 4
cross_coupled = 4
staggered_pmos = 4
overlapped_pmos = 5
