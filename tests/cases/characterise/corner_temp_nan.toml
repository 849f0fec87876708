[[corner]]
name = "tt_nan_1v80"
process = "tt"
vdd = 1.8
temp = nan
