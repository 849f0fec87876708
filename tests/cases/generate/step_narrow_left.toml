n = "Y A:0.42 VGND B:0.65 Y"
p = "Y A:0.42 VPWR B:0.42 Y"

[contact]
"1" = "low"
"3" = "mid"

[li1]
Y = ["0:n0 0:p2", "4:n1 4:p2"]

[pin]
A = "1:t2"
B = "3:t3"
Y = "4:t3"
