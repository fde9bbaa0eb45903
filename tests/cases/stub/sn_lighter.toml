# SN crosses on Metal1 and turns up to a short Metal2 run, while S runs the whole half on Metal1
columns = 9
axis = 8
tracks = 8
m1_tracks = [1, 2, 3, 4, 5, 6]
m2_tracks = [1, 2, 3, 4, 5, 6]
pair = ["S", "SN"]

[[route]]
net = "S"
layer = 0
nodes = [[0, 2], [8, 2]]

[[route]]
net = "SN"
layer = 0
nodes = [[6, 4], [8, 4]]

[[route]]
net = "SN"
layer = 1
nodes = [[4, 4], [6, 4]]
vias = [[6, 4]]

[[fixed]]
net = "G"
box = [0.135, 1.575, 1.815, 1.785]
