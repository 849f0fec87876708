[[corner]]
name = "tt_027C_0v00"
process = "tt"
vdd = 0.0
temp = 27
