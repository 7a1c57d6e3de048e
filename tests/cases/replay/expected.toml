# Width in sites that each netlist of tests/fixtures/replay must reach, as the search decided it
# with records that replay (make cases and make proofs).
rand7_14 = 8
rand7_8 = 6
rf_20261224_14 = 6
rf_20261224_17 = 8
rf_20261224_2 = 6
rf_20261224_22 = 7
rf_20261224_5 = 8
rf_20261224_6 = 8
rf_20261224_7 = 7
rf_20261224_8 = 7
rv2_core = 6
stagger_chain = 5
