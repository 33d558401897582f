# kit_driver given as one word rather than a list of netlists
[cell.xor2_1]
inputs = ["A", "B"]
outputs = { X = "(A&!B) | (!A&B)" }
chain = { pin = "A", ties = { B = 1 } }
kit_driver = "extracted"
