[flop.sdfrtp_1]
inputs = ["CLK", "D", "RESET_B", "SCD", "SCE"]
clock = { pin = "CLK", edge = "rising" }
state = ["IQ", "IQ_N"]
next_state = "(D&!SCE) | (SCD&SCE)"
clear = "!RESET_B"
outputs = { Q = "IQ" }
nextstate_type = { D = "data", SCD = "scan_in", SCE = "scan_enable" }
