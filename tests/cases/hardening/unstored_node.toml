cell = "toy"
output = "Q"

[stored]
N1 = 1

[[list]]
nodes = ["N2"]
expect = "hold"
figure = "single_q_errors"
cite = "test case"
