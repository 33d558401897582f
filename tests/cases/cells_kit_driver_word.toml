# kit_driver given as a list of pins rather than a table of configurations
[cell.xor2_1]
inputs = ["A", "B"]
outputs = { X = "(A&!B) | (!A&B)" }
chain = { pin = "A", ties = { B = 1 } }
kit_driver = ["A", "B"]
