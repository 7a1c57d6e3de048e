name = "flatch-replay"
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["rand7_14", "rand7_8", "rf_20261224_14", "rf_20261224_17", "rf_20261224_2", "rf_20261224_22", "rf_20261224_5", "rf_20261224_6", "rf_20261224_7", "rf_20261224_8", "rv2_core", "stagger_chain", "fl_tap"]
layout = "build/cases/replay/gds/{cell}.gds"
schematic = "tests/fixtures/replay/{cell}.spice"
lef = ["build/cases/replay/lef/{cell}.lef", "build/lef/site.lef"]
tap = "fl_tap"

[[cell]]
name = "fl_tap"
layout = "build/gds/fl_tap.gds"
schematic = "cells/fl_tap.spice"
lef = ["build/lef/fl_tap.lef", "build/lef/site.lef"]
