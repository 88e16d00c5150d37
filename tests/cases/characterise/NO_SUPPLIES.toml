[pins]
A = {direction = "input"}
Y = {direction = "output", function = "!A"}
