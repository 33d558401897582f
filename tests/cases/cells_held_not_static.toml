# A nand3_2 whose held state for A sets B high, which does not hold Y: A still switches it.
[cell.nand3_2]
inputs = ["A", "B", "C"]
outputs = { Y = "(!A) | (!B) | (!C)" }
chain = { pin = "A", ties = { B = 1, C = 1 } }
held = { A = { B = 1 } }
