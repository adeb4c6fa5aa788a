[library]
bias = {VDDL = "vddl"}
