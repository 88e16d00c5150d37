[supplies]
VDD = "primary_power"
VSS = "primary_ground"

[pins]
A = {direction = "input"}
B = {direction = "input"}
Y = {direction = "output", state_function = "IQ"}

[statetable]
inputs = ["A", "B"]
nodes = ["IQ"]
table = [
    "L L : - : L",
    "H H : - : Z",
]
