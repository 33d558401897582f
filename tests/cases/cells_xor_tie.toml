# An xor2 whose chain ties B = 0: the stage follows A (X = A) and does not invert.
[cell.xor2_1]
inputs = ["A", "B"]
outputs = { X = "(A&!B) | (!A&B)" }
chain = { pin = "A", ties = { B = 0 } }
