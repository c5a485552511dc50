# corner without its voltage
[[corner]]
name = "nokit_corner"
process = "tt"
temp = 25
