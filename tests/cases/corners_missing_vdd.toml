# a corner without its supply
[[corner]]
name = "tt"
process = "tt"
temp = 27
