[INV_1]
libraries = ["mv272"]
kind = "logic"
ports = "A VGND VNB VPB VPWR Y"
inputs = ["A"]
outputs = "Y"
function = { Y = "!A" }
spacer = { A = 0 }
