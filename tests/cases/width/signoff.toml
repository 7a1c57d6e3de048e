name = "flatch-cases"
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["stacked_inverter", "unequal_inverter", "long_gates", "c2mos_stage", "stack3_inverter", "taper_stack", "cross_coupled", "staggered_pmos", "overlapped_pmos", "wide_band_995", "wide_pair_300", "wide_supply_300", "fl_tap"]
layout = "build/cases/gds/{cell}.gds"
schematic = "tests/cases/width/{cell}.spice"
lef = ["build/cases/lef/{cell}.lef", "build/lef/site.lef"]
tap = "fl_tap"

[[cell]]
name = "fl_tap"
layout = "build/gds/fl_tap.gds"
schematic = "cells/fl_tap.spice"
lef = ["build/lef/fl_tap.lef", "build/lef/site.lef"]

[[cell]]
name = "wide_band_995"
layout = "build/cases/wide/gds/wide_band_995.gds"
schematic = "tests/cases/wide/wide_band_995.spice"
lef = ["build/cases/wide/lef/wide_band_995.lef", "build/lef/site.lef"]

[[cell]]
name = "wide_pair_300"
layout = "build/cases/wide/gds/wide_pair_300.gds"
schematic = "tests/cases/wide/wide_pair_300.spice"
lef = ["build/cases/wide/lef/wide_pair_300.lef", "build/lef/site.lef"]

[[cell]]
name = "wide_supply_300"
layout = "build/cases/wide/gds/wide_supply_300.gds"
schematic = "tests/cases/wide/wide_supply_300.spice"
lef = ["build/cases/wide/lef/wide_supply_300.lef", "build/lef/site.lef"]
