[[corner]]
name = "tt"
process = "nokit"
temp = 27
