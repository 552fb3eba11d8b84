kind = "models"

[[corner]]
name = "tt_1p20V_27C"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_1p08V_m40C"
process = "ss"
temp = -40
