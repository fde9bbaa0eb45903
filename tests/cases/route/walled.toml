# F surrounds B's first terminal on every side
columns = 5
tracks = 3
m1_tracks = [0, 1, 2]
m2_tracks = []
nets = ["A", "B"]

[terminals]
A = [[[0, 2]], [[4, 2]]]
B = [[[2, 0]], [[4, 0]]]

[fixed]
B = [[2, 0], [4, 0]]
F = [[1, 0], [3, 0], [2, 1]]
