[device]
length = "{poly.1a}
width_min = 0.42
