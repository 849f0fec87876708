[[corner]]
name = "tt_inf_1v80"
process = "tt"
vdd = 1.8
temp = inf
