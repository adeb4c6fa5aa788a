[[corner]]
name = "tt_27C"
process = "tt"
vdd = 1.2
temp = 27
params = {vddl = 0.0}
