tap_rails: DC current between the rails of mv12t__TAP

* SUPPLIES
vpwr VPWR 0 {vdd}
vgnd VGND 0 0

xtap VGND VPWR mv12t__TAP

.control
set num_threads=1
op
* Subtract from 0, so that no current prints as 0 and not as -0.
let leak_na = (0 - i(vpwr)) * 1e9
echo "leak_na = $&leak_na"
.endc
.end
