# Three parts of F on one bus for the block tests
name = "f_trio"

[[part]]
name = "f_cmos"
equations = "tests/cases/bdd/f3_interleaved.eqn"
style = "cmos"

[[part]]
name = "f_ptl"
equations = "tests/cases/bdd/f3_interleaved.eqn"
style = "ptl"

[[part]]
name = "f_tg"
equations = "tests/cases/bdd/f3_interleaved.eqn"
style = "tg"

[[bus]]
name = "f_bus"
drivers = ["f_cmos", "f_ptl", "f_tg"]
output = "F"
