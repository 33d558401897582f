include = "signoff/hd-plain.limits.toml"

# planted bugs, the fixed list of umber_ring/faults.py: each caught by the project's capacitance
# check against the direct charge runs, its ring check against the closed rings, its path check
# against the path decks, or signoff's arcs check
[[fault]]
patch = "tests/faults/swap_cap_edges.patch"
build = "make liberty LIBS=hd NETS=plain"
command = "make capcheck LIBS=hd NETS=plain"
says = "capacitance check missed"

[[fault]]
patch = "tests/faults/einvp_te_high.patch"
build = "make capacitance LIBS=hd NETS=plain CELLS=einvp_2"
command = "make capcheck LIBS=hd NETS=plain"
says = "capacitance check missed"

[[fault]]
patch = "tests/faults/ring_stage_rise.patch"
command = "make ringcheck LIBS=hd NETS=plain"
says = "ring check missed"

[[fault]]
patch = "tests/faults/path_edge_swap.patch"
command = "make pathcheck LIBS=hd NETS=plain"
says = "path check missed"

[[fault]]
patch = "tests/faults/swapped_sense.patch"
build = "make liberty LIBS=hd NETS=plain"
fails = "arcs"

[[fault]]
patch = "tests/faults/bisect_sides.patch"
command = "make flopcheck LIBS=hd NETS=plain SCENARIOS=setup.D.rise.RESET_B-1_SCD-0_SCE-0"
says = "flop check missed"

[[fault]]
patch = "tests/faults/kit_grid_constraints.patch"
build = "make liberty LIBS=hd NETS=plain"
command = "make flopcheck LIBS=hd NETS=plain SCENARIOS=recovery.RESET_B.rise.D-0_SCD-1_SCE-1"
says = "flop check missed"
