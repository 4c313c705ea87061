[[corner]]
name = "slow"
process = "ss"
vdd = 1.6
