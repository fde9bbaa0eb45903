# S starts at column 3 and SN at column 1, so S is the lighter
columns = 9
axis = 8
tracks = 8
m1_tracks = [1, 2, 3, 4, 5, 6]
m2_tracks = [1, 2, 3, 4, 5, 6]
pair = ["S", "SN"]

[[route]]
net = "S"
layer = 0
nodes = [[3, 5], [8, 5]]

[[route]]
net = "SN"
layer = 0
nodes = [[1, 3], [8, 3]]

[[fixed]]
net = "G"
box = [0.135, 0.315, 1.815, 0.525]
