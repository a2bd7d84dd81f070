# limits file cut off inside a corner, for the size command tests
[[corner]]
name    = "tt"
process = "tt
