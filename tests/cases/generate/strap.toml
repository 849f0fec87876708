n = "VGND A:0.42 Y . ."
p = "VPWR C:0.94 Y C:0.94 VPWR"

# The pfet over A reaches C's contact through strap_p, which passes 0.225 um
# above A's contact at low. C's contact sits on the strap's far end.

[contact]
"1.n" = "low"
"1.p" = "poly@strap_p"
"3" = "poly@strap_p"

[poly]
C = ["1:strap_p 4:strap_p 4:mid*"]

[li1]
Y = ["2:p2 2:t4", "box 2:t4 2.5:t4"]

[pin]
A = "1:t2 wide"
C = "4:t3"
Y = "2.5:t4"
