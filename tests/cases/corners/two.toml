kind = "models"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.6
temp = -20

[[spec]]
name = "x"
vdd = 9

[[corner]]
name = "fast"
process = "ff"
temp = 100
vdd = 2.0
