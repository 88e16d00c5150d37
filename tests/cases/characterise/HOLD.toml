[supplies]
VDD = "primary_power"
VSS = "primary_ground"

[pins]
A = {direction = "input"}
Y = {direction = "output", state_function = "IQ"}

[statetable]
inputs = ["A"]
nodes = ["IQ"]
table = [
    "- : - : N",
]
