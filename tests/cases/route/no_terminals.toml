# B is listed for routing but has no terminal
columns = 5
tracks = 3
m1_tracks = [0, 1, 2]
m2_tracks = []
nets = ["A", "B"]

[terminals]
A = [[[0, 1]], [[4, 1]]]

[fixed]
A = [[0, 1], [4, 1]]
