[FILL]
libraries = ["mv272"]
kind = "fill"
ports = "VGND VNB VPB VPWR"
sites = "one"
