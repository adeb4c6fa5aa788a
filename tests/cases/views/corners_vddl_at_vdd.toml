[[corner]]
name = "tt_27C"
process = "tt"
vdd = 1.2
temp = 27
params = {vddl = 1.2}
