n = "Y A:0.65 VGND B:0.42 Y"
p = "Y A:0.42 VPWR B:0.42 Y"

[contact]
"1" = "mid"
"3" = "low"

[li1]
Y = ["0:n1 0:p2", "4:n0 4:p2"]

[pin]
A = "1:t3"
B = "3:t2"
Y = "4:t3"
