# Two crossed corners for the datasheet table's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_cold_1v98_rc_low"
process = "ss"
vdd = 1.98
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "fs_hot_1v62"
process = "fs"
vdd = 1.62
temp = 85
