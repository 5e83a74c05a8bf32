[[corner]]
name = "tt"
process = "tt"
temp = 27
temp = 125
