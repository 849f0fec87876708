# Made-up three-state cells for the enable energy conditions of mixvth.liberty_writer.

# Inverting, enabled by TE, as the plan's EINVP_1
[EINVP_1]
libraries = ["mv272"]
kind = "logic"
ports = "A TE VGND VNB VPB VPWR Z"
inputs = "A TE"
outputs = "Z"
function = { Z = "!A" }
three_state = { Z = "!TE" }
spacer = { A = 0, TE = 0 }

# Output level set by the enable alone, so no data state gives either level
[EHIGH_1]
libraries = ["mv272"]
kind = "logic"
ports = "A TE VGND VNB VPB VPWR Z"
inputs = "A TE"
outputs = "Z"
function = { Z = "TE" }
three_state = { Z = "!TE" }
spacer = { A = 0, TE = 0 }

# Two data inputs
[EAND2_1]
libraries = ["mv272"]
kind = "logic"
ports = "A B TE_B VGND VNB VPB VPWR Z"
inputs = "A B TE_B"
outputs = "Z"
function = { Z = "A & B" }
three_state = { Z = "TE_B" }
spacer = { A = 0, B = 0, TE_B = 0 }
