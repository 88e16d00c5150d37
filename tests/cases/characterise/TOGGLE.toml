[supplies]
VDD = "primary_power"
VSS = "primary_ground"

[pins]
T = {direction = "input"}
Y = {direction = "output", state_function = "IQ"}

# Every row reads the old state, so nothing sets it from power-up
[statetable]
inputs = ["T"]
nodes = ["IQ"]
table = [
    "H : L : H",
    "H : H : L",
    "L : - : N",
]
