# A nand2 whose function names C, which is not one of its inputs.
[cell.nand2_1]
inputs = ["A", "B"]
outputs = { Y = "(!A) | (!C)" }
chain = { pin = "A", ties = { B = 1 } }
