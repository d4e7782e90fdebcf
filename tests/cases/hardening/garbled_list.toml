cell = "toy"
output = "Q"
[stored
N1 = 1
