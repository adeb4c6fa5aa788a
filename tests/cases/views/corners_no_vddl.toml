[[corner]]
name = "tt_27C"
process = "tt"
vdd = 1.2
temp = 27
params = {vddl = 0.40}

[[corner]]
name = "ss_m40C"
process = "ss"
vdd = 1.2
temp = -40
params = {}
