n = "Y A:0.42 ~stack B:0.65 VGND"
p = "Y A:0.42 VPWR B:0.42 Y"

[contact]
"1" = "low"
"3" = "mid"

[pin]
A = "1:t2"
B = "3:t3"
Y = "0:t3"
