poly = polygons(66, 20)
poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15µm")
