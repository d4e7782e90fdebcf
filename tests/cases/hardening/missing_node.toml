cell = "toy"
output = "Q"

[stored]
N1 = 1
N5 = 0

[[list]]
nodes = ["N1", "N5"]
expect = "flip"
figure = "pair_states_lost"
cite = "test case"
