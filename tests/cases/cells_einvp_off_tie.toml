# An einvp_2 whose chain ties TE low: the stage's output floats, so the chain cannot run.
[cell.einvp_2]
inputs = ["A", "TE"]
outputs = { Z = "(!A)" }
three_state = { Z = "(!TE)" }
chain = { pin = "A", ties = { TE = 0 } }
