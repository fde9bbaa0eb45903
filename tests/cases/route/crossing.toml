# Two horizontal and two vertical nets, which cross on Metal2
columns = 6
tracks = 4
m1_tracks = [0, 1, 2, 3]
m2_tracks = [0, 1, 2, 3]
nets = ["A", "D", "B", "C"]

[terminals]
A = [[[0, 1]], [[5, 1]]]
D = [[[0, 2]], [[5, 2]]]
B = [[[2, 0]], [[2, 3]]]
C = [[[3, 0]], [[3, 3]]]

[fixed]
A = [[0, 1], [5, 1]]
D = [[0, 2], [5, 2]]
B = [[2, 0], [2, 3]]
C = [[3, 0], [3, 3]]
