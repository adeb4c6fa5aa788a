[[corner]]
name = "tt_27C"
process = "tt"
vdd = 1.2
temp = 27
params = {vddl = 0.40}

[[cell]]
name = "cordial_lcmlc_x1"
step_ns = 1000

[[cell]]
name = "cordial_lcmlc_x4"
step_ns = 800

[[cell]]
name = "cordial_cmlc_x1"
step_ns = 1200

[[cell]]
name = "cordial_tiehi_vddl"
