# A's straight path on track 1 is B's only way past F, while A can go round on track 2
columns = 5
tracks = 3
m1_tracks = [0, 1, 2]
m2_tracks = []
nets = ["A", "B"]

[terminals]
A = [[[0, 1]], [[4, 1]]]
B = [[[1, 0]], [[3, 0]]]

[fixed]
A = [[0, 1], [4, 1]]
B = [[1, 0], [3, 0]]
F = [[2, 0]]
