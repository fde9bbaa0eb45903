# F leaves one node of column 2 free, and both A and B must pass it
columns = 5
tracks = 3
m1_tracks = [0, 1, 2]
m2_tracks = []
nets = ["A", "B"]

[terminals]
A = [[[1, 2]], [[3, 2]]]
B = [[[1, 0]], [[3, 0]]]

[fixed]
A = [[1, 2], [3, 2]]
B = [[1, 0], [3, 0]]
F = [[2, 0], [2, 2]]
