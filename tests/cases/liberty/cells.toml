[INV_1]
libraries = ["mv272"]
kind = "logic"
ports = "A VGND VNB VPB VPWR Y"
inputs = "A"
outputs = "Y"
function = { Y = "!A" }
spacer = { A = 0 }

[MUX2_TG]
libraries = ["mv272"]
kind = "logic"
ports = "A0 A1 S VGND VNB VPB VPWR X"
inputs = "A0 A1 S"
outputs = "X"
function = { X = "(A0 & !S) | (A1 & S)" }
spacer = { A0 = 0, A1 = 0, S = 0 }

[EBUFN_2]
libraries = ["mv272"]
kind = "logic"
ports = "A TE_B VGND VNB VPB VPWR Z"
inputs = "A TE_B"
outputs = "Z"
function = { Z = "A" }
three_state = { Z = "TE_B" }
spacer = { A = 0, TE_B = 0 }

[TAP]
libraries = ["mv272"]
kind = "tap"
ports = "VGND VPWR"
