li_wildcard = "67/20"

diff = input(65, 20)
tap = polygons(65, 44)
nwell = polygons(64, 20)
hvtp = polygons(78, 44)
lvtn = polygons(125, 44)
poly = polygons(66, 20)
nsdm = polygons(93, 44)
psdm = polygons(94, 20)
npc = polygons(95, 20)
licon = polygons(66, 44)
li = polygons(li_wildcard)
mcon = polygons(67, 44)
m1 = polygons(68, 20)
via = polygons(68, 44)
m2 = polygons(69, 20)
m3 = polygons(70, 20)
areaid_ce = polygons(81, 2)
areaid_sc = polygons(81, 4)

poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")
poly.not(areaid_ce).space(0.21, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.21um")
li.width(0.17, euclidian).output("li.1", "li.1 : min. li width : 0.17um")
li.space(0.17, euclidian).output("li.3", "li.3 : min. li spacing : 0.17um")
li.not(li.interacting(areaid_ce)).with_area(nil, 0.0561).output("li.6", "li.6 : min. li area : 0.0561um2")
li.and(areaid_ce).space(0.14, euclidian).output("li.7", "li.7 : min. li core spacing : 0.14um")
m3.width(0.3, euclidian).output("met3.1", "met3.1 : min. met3 width : 0.3um")
m3.space(0.3, euclidian).output("met3.2", "met3.2 : min. met3 spacing : 0.3um")
m3.drc(width > 4.0).output("met3.11", "met3.11 : max. met3 width : 4.0um")

poly.ongrid(0.005).output("poly_OFFGRID", "x.1b : OFFGRID vertex on poly")
m3.ongrid(0.005).output("m3_OFFGRID", "x.1b : OFFGRID vertex on m3")
