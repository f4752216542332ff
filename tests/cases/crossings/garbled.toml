[[corner]]
name = "ff_lowv_hot
process = ff
