[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "tt"
process = "ss"
temp = 125
