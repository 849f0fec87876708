# Throwaway drawn checks of the other-hands cell, for signoff run with --only drc,lvs.
# other_hands.py writes the GDS into build/other_hands. The LEF there is the
# committed mv272__AND2_MT LEF with the macro renamed, written by
#   sed s/mv272__AND2_MT/vendor__AND2_JOG/g lef/mv272/mv272__AND2_MT.lef > build/other_hands/vendor__AND2_JOG.lef
kind = "cells"
kit = "sky130"

[library]
cells = ["vendor__AND2_JOG"]
layout = "build/other_hands/{cell}.gds"
lef = ["build/other_hands/{cell}.lef"]

[[cell]]
name = "vendor__AND2_JOG"
schematic = "tests/cases/retarget/vendor__AND2_JOG.cdl"
ports = "A B VGND VNB VPB VPWR X"
