# Throwaway drawn checks of the other-hands cell after mixvth retarget, which
# writes its GDS and LEF into build/other_hands/mv12t. The cell sits in rows
# beside the retargeted TAP of mv12t.
kind = "cells"
kit = "sky130"

[library]
cells = ["vendor__AND2_JOG", "mv12t__TAP"]
layout = "build/other_hands/mv12t/{cell}.gds"
lef = ["build/other_hands/mv12t/{cell}.lef", "lef/mv12t_site.lef"]
tap = "mv12t__TAP"

[[cell]]
name = "vendor__AND2_JOG"
schematic = "tests/cases/retarget/vendor__AND2_JOG.cdl"

[[cell]]
name = "mv12t__TAP"
layout = "build/mv12t/gds/mv12t__TAP.gds"
lef = ["lef/mv12t/mv12t__TAP.lef", "lef/mv12t_site.lef"]
schematic = "cells/mt/TAP.cdl"
