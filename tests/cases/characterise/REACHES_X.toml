[supplies]
VDD = "primary_power"
VSS = "primary_ground"

[pins]
R1 = {direction = "input"}
R2 = {direction = "input"}
G1 = {direction = "output", state_function = "IQ1"}
G2 = {direction = "output", state_function = "IQ2"}

[statetable]
inputs = ["R1", "R2"]
nodes = ["IQ1", "IQ2"]
table = [
    "L L : - - : L L",
    "H L : - - : X X",
    "L H : - - : L H",
    "H H : - - : N N",
]
