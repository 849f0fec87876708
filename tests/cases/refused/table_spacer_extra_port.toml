[AND2_MT]
libraries = ["mv272"]
kind = "logic"
ports = "A B VGND VNB VPB VPWR X"
inputs = "A B"
outputs = "X"
function = { X = "A & B" }
spacer = { A = 0, B = 0, C = 0 }
