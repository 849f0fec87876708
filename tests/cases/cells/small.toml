[NAND2]
libraries = ["mv272"]
kind = "logic"
ports = "A B VGND VNB VPB VPWR Y"
inputs = "A B"
outputs = "Y"
function = { Y = "!(A & B)" }
spacer = { A = 0, B = 1 }

[EBUFN]
libraries = ["mv272", "mv12t"]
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
about = "ties the n-well to VPWR and the substrate to VGND"

[FILL]
libraries = ["mv272"]
kind = "fill"
ports = "VGND VNB VPB VPWR"
sites = 1
