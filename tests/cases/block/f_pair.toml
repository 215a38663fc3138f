# Two parts of F for the block tests
name = "f_pair"

[[part]]
name = "f_cmos"
equations = "tests/cases/bdd/f3_interleaved.eqn"
style = "cmos"

[[part]]
name = "f_ptl"
equations = "tests/cases/bdd/f3_interleaved.eqn"
style = "ptl"
