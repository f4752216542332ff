[[cell]
name = "a
