# kit_driver naming a pin that is not an input
[cell.xor2_1]
inputs = ["A", "B"]
outputs = { X = "(A&!B) | (!A&B)" }
chain = { pin = "A", ties = { B = 1 } }
kit_driver = { hd-extracted = ["A", "X"] }
