[[corner]]
name = "slow"
process = "ss"
vdd = "high"
temp = 27
