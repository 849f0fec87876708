fill_rails: DC current between the rails and wells of mv12t__FILL

* SUPPLIES
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0

xfill VGND VNB VPB VPWR mv12t__FILL

.control
set num_threads=1
op
* Subtract from 0, so that no current prints as 0 and not as -0.
let leak_na = (0 - i(vpwr) - i(vpb)) * 1e9
echo "leak_na = $&leak_na"
.endc
.end
