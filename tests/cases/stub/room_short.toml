# As room.toml with G 5 nm longer, so SN is a little heavier and S runs out of room just past the
# tolerance
columns = 9
axis = 8
tracks = 8
m1_tracks = [3, 5]
m2_tracks = []
pair = ["S", "SN"]

[[route]]
net = "S"
layer = 0
nodes = [[5, 5], [8, 5]]

[[route]]
net = "SN"
layer = 0
nodes = [[1, 3], [8, 3]]

[[fixed]]
net = "W"
box = [0.135, 1.995, 0.345, 2.205]

[[fixed]]
net = "G"
box = [0.135, 0.735, 0.77, 0.945]
