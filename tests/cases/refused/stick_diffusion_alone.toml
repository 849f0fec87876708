n = "VGND A:0.65 Y . VGND"
p = "VPWR A:1.0 Y . VPWR"

[contact]
"1" = "mid"

[li1]
Y = ["2:n1 2:p0"]

[pin]
A = "1:t3"
Y = "2:t3"
