# The typical corner given twice; the second would overwrite the first one's Liberty
[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_027C_1v80"
process = "ss"
vdd = 1.6
temp = 125
