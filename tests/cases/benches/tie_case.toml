cell = "tie_case"

# Boxes in nm, as [x0, y0, x1, y1]
[layers]
nwell = [[-190, 1305, 650, 2910]]
nsdm = [[0, 1395, 460, 2665]]
psdm = [[0, 100, 460, 1015]]
tap = [[135, 1480, 325, 2540], [135, 200, 325, 950]]

# Licons of each tie, drawn on licon1 as many as a test asks for
[licons]
nwell = [[145, 1600, 315, 1770], [145, 1940, 315, 2110], [145, 2250, 315, 2420]]
substrate = [[145, 320, 315, 490], [145, 660, 315, 830]]

[labels."met1.label"]
VGND = [230, 0]
VPWR = [230, 2720]
