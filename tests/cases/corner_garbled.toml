# corner with a line that is not key = value
[[corner]]
name = "nokit_corner"
process tt
vdd = 1.2
temp = 25
