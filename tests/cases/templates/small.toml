[row]
height = 2.72
site = "unithd"
rail_li1_width = "{li.1}"

[device]
length = "{ poly.1a }"
diffusion_margin = "{poly.2} / 2 + {poly.8}"
end_gap = "-{poly.8} + 2 * {poly.2}"
