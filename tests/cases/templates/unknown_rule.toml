[device]
length = "{poly.1a}"
diffusion_margin = "{poly.2} / 2 + {poly.9}"
