# kit_driver naming a library that does not exist
[cell.xor2_1]
inputs = ["A", "B"]
outputs = { X = "(A&!B) | (!A&B)" }
chain = { pin = "A", ties = { B = 1 } }
kit_driver = { nokit-extracted = ["A"] }
