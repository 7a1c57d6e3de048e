name = "flatch-cases"
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["stacked_inverter", "unequal_inverter", "long_gates", "c2mos_stage", "stack3_inverter", "taper_stack", "cross_coupled", "staggered_pmos", "overlapped_pmos", "fl_tap"]
layout = "build/cases/gds/{cell}.gds"
schematic = "tests/cases/width/{cell}.spice"
lef = ["build/cases/lef/{cell}.lef", "build/lef/site.lef"]
tap = "fl_tap"

[[cell]]
name = "fl_tap"
layout = "build/gds/fl_tap.gds"
schematic = "cells/fl_tap.spice"
lef = ["build/lef/fl_tap.lef", "build/lef/site.lef"]
