# Testable netlists

`urmux bdd --testable` writes the MUX2 netlist that An Efficient Physical Design of Fully-testable
BDD-based Circuits (Section II-B) calls fully testable. The 0-terminal of the diagram becomes a new
primary input, the test input `t`, and the 1-terminal becomes `!t`, driven by one inverter. With
`t` at 0 the netlist computes the function of the equations, and with `t` at 1 its complement. Every
node is still exactly one MUX2 with the name it has in the plain netlist, and the netlist needs no
tie cell.

```
urmux bdd tests/cases/bdd/f3_interleaved.eqn -o f.v --testable            # test input t
urmux bdd tests/cases/faults/signal_t.eqn -o s.v --testable --test-input test
urmux map --style ptl f.v -o f_ptl.v
urmux faults f_ptl.v
```

The paper claims that the circuit so made is 100% testable for single stuck-at faults (and for
path-delay faults, which are not simulated here). Toggling `t` changes the value of every internal
signal, so every fault site can be excited, and the select inputs of the MUX gates can always open a
path from the site to an output. It refers the proofs to Drechsler, Shi and Fey (Synthesis of fully
testable circuits from BDDs, 2004). Its circuit is one diagram whose selects are primary inputs, and
its gates are the MUX2 cells themselves.

## Read signals

By default `urmux bdd` makes a defined signal that other equations read a variable of those
equations (section Diagrams of [bdd.md](bdd.md)), so a carry of `adder4.eqn` is the output of one
diagram and a select of the next. With `t` at 1 such a signal carries its complement, and a diagram
that selects on it would no longer compute the complement of its own function. The testable
netlist therefore restores every read signal that selects a node. An inverter makes its complement
`c1_n`, and a MUX2 `c1_restore` that `t` selects passes `c1` while `t` is 0 and `c1_n` while `t` is
1 onto the net `c1_select`, on which the nodes select. This costs one MUX2 and one inverter per read
signal, which the paper's circuit does not have. With `--collapse` no signal is read, and the
netlist is the paper's circuit exactly.

| Net or cell | Function |
|---|---|
| `t` | test input, the last input port of the module |
| `t_n`, `t_inverter` | the 1-terminal and its inverter (`urmux_bdd_inv`, which `urmux map` maps to the inverter of the style) |
| `c1_n`, `c1_inverter` | complement of the read signal `c1` and its inverter |
| `c1_select`, `c1_restore` | the restored select of `c1` and its MUX2 |

A name that a signal of the file already has gets a trailing `_`, as the other names of the tool
do. The inverter is placed only where a node or an output reaches the 1-terminal, so a netlist whose
outputs are all 0 holds none. The report ends with the test input, the restored signals and the
cells added, and `urmux map` counts the restoring MUX2 apart from the nodes, as in
`cmos: 32 nodes, 3 restoring MUX2; 39 cells (35 x urmux_mux2_1, 4 x urmux_inv_1, 0 tie cells); 428 transistors`
for `adder4.eqn`.

`--test-input NAME` must be a plain Verilog name that is no reserved word, no cell name, and no
signal or bus of the equations, and it needs `--testable`. A file with a signal named `t` must name
another test input. Every refusal ends with a message, exit status 2 and no file. The generic
netlist carries the model of `urmux_bdd_inv` after that of the MUX2, and `urmux map` refuses an
edited model, an inverter without its model and a first line that names a test input that the
module does not declare.

The Icarus bench of a testable netlist runs every input vector twice, with `t` at 0 against the
equations and with `t` at 1 against their complement, and prints the count of each pass.
`tests/test_testable.py` runs it on every case of `tests/cases/bdd/` that the tool reads and that
has at most 16 inputs, on the generic netlist, on each of the four styles and on the `cmos`, `ptl`
and `kit` mappings with `--simplify --strong-roots --buffer-selects 1`. The testable netlists of the
Verilog cases (`adder3.v`, `mux4.sv` and `bus_ranges.v`, whose output bus `t` makes it take
`--test-input tst`) run beside their source on every vector, with the test input a bit of the vector
that the source does not read. A netlist without the restoring MUX2 passes at `t` = 0 and fails at
`t` = 1, and so does a part of a block whose test input is held at 0.

## Fault simulation

`urmux faults NETLIST` reads a generic netlist of `urmux bdd` or a mapped one of `urmux map`, in any
style and with any option, and simulates every single stuck-at fault in Python on the netlist's gate
level. It prints the fault count, the detected share (rounded down, so that 100.0% means every
fault) and every undetected fault by name, and ends with exit status 0. A file that those commands
did not write, or one that is edited so that a cell, pin, net, port or model is not as they write it,
is refused with a message and exit status 2.

| Item | Model |
|---|---|
| Cells | a MUX2 is Y = S ? B : A (`sg13g2_mux2_1` is X = S ? A1 : A0), a MUX4 of `urmux map --mux4` (the generic `urmux_bdd_mux4` or `sg13g2_mux4_1`) Y = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0), an inverter Y = !A, a buffer Y = A, a tie cell its constant |
| Fault sites | the stem of every net (every input, every cell output, every tie net, and `1'b0` and `1'b1` of a generic netlist), and every cell input pin |
| Values | stuck-at-0 and stuck-at-1 at each site, one fault at a time |
| Vectors | every vector where the netlist has at most 16 inputs, the test input included, and otherwise 4096 vectors whose input bits are drawn from Python's `random.Random(1)` |
| Detection | some output differs from the fault-free netlist on at least one vector |

A net with one reader thus has two faults at each value, one on its stem and one on the pin. An
output port is observed at its net and has no branch fault of its own. Faults inside a cell (the
pass devices, restorer and select inverter of `urmux_mux2ptl_1`, the transmission gates of
`urmux_mux2tg_1`), stuck-open, bridging and delay faults are outside the model. At this level the
four styles differ only in their cell names, so their figures below agree with those of the
generic netlist. In the dual-rail style `cpl` each `urmux_mux2cpl_1` is two gates, Y = !(S·B_N +
S_N·A_N) from the complement rails and Y_N = !(S·B + S_N·A) from the true rails, as its Liberty
function and Verilog model give them. Its six input pins are fault sites, and a fault on S or S_N
reaches both gates. Every output and its complement are observed. In a testable netlist mapped
onto `cpl`, the test input's inverter is the style's inverter, whose output is the complement rail
of `t`, and the inverter of a read signal is no cell, because its output's two rails are the
signal's, swapped. The report of `urmux faults` on the testable `and2.eqn` reads

```
faults of and2.v: generic netlist, module and2, test input t
model: single stuck-at faults at every net stem and every cell input pin, on the gate-level function of each cell: a MUX2 is S ? B : A, a MUX4 S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0), a dual-rail MUX2 Y = !(S & B_N | S_N & A_N) and Y_N = !(S & B | S_N & A), an inverter !A, a buffer A, and a tie cell its constant
vectors: every vector of 3 inputs: 8
faults: 26 (6 stems and 7 input pins, each stuck at 0 and at 1)
detected: 26 of 26 (100.0%)
undetected: 0
```

`tests/test_faults.py` holds the fault list of `and2.eqn` against a hand count (24 faults of which
19 are detected in the plain netlist, 26 of 26 in the testable one), a tie stuck at its own value
reported undetected in every style, 16 inputs simulated on every vector and 17 on the random set,
and every refused netlist in `tests/cases/faults/`. It compares the fault-free outputs of the Python
model with Icarus and the cells' Verilog models for every netlist of the table below (on the first
256 vectors of the random set for `long_line.eqn`), and the event-driven propagation with a full
simulation of every fault on ten netlists, two of them in `cpl`. The fault list of `and2.eqn` in
`cpl` is held against a hand count (48 faults, of which the 8 on its ties are undetected), and a
gate-level model with the rails of the two outputs swapped is shown to differ from Icarus.

## Coverage

`taskset -c 4,5 .venv/bin/python -m urmux.bdd.coverage --out build/testability/coverage.md` wrote the
table at commit 8156557 in 33 s. It builds every case of `tests/cases/bdd/` that `urmux bdd` reads,
plain and with `--testable`, and again with `--collapse` where the equations read a signal, maps
each netlist onto every style, and runs the fault simulation on each. Each cell gives the detected
faults over all faults. The last column is the mapping of the blocks' drives, `urmux map --style
cmos --simplify --strong-roots --buffer-selects 1`, which adds select drivers and so has more
faults, and after it the dual-rail style `cpl`, which has both rails of every net and so about
twice the faults. `long_line.eqn` (3000 inputs) runs on the random set, so its figures are a score only.

| Case | Inputs | Vectors, plain / testable | generic plain | generic testable | cmos plain, testable | ptl plain, testable | tg plain, testable | kit plain, testable | cmos driven plain, testable | cpl plain, testable |
|---|---|---|---|---|---|---|---|---|---|---|
| `8bit-and.eqn` | 8 | all 256 / all 512 | 73/84 (86.9%) | 86/86 (100.0%) | 73/84, 86/86 | 73/84, 86/86 | 73/84, 86/86 | 73/84, 86/86 | 94/102, 118/118 | 160/180, 182/182 |
| `9sym.eqn` | 9 | all 512 / all 1024 | 388/446 (86.9%) | 604/616 (98.0%) | 388/446, 604/616 | 388/446, 604/616 | 388/446, 604/616 | 388/446, 604/616 | 392/418, 698/712 | 797/906, 1116/1132 |
| `9sym.eqn --collapse` | 9 | all 512 / all 1024 | 270/286 (94.4%) | 288/288 (100.0%) | 270/286, 288/288 | 270/286, 288/288 | 270/286, 288/288 | 270/286, 288/288 | 294/306, 324/324 | 556/586, 588/588 |
| `adder4.eqn` | 9 | all 512 / all 1024 | 252/278 (90.6%) | 316/316 (100.0%) | 252/278, 316/316 | 252/278, 316/316 | 252/278, 316/316 | 252/278, 316/316 | 252/262, 368/368 | 520/570, 620/620 |
| `adder4.eqn --collapse` | 9 | all 512 / all 1024 | 402/422 (95.2%) | 424/424 (100.0%) | 402/422, 424/424 | 402/422, 424/424 | 402/422, 424/424 | 402/422, 424/424 | 402/406, 460/460 | 820/858, 860/860 |
| `and2.eqn` | 2 | all 4 / all 8 | 19/24 (79.1%) | 26/26 (100.0%) | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 16/18, 34/34 | 40/48, 50/50 |
| `bom.eqn` | 2 | all 4 / all 8 | 19/24 (79.1%) | 26/26 (100.0%) | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 16/18, 34/34 | 40/48, 50/50 |
| `buses.eqn` | 4 | all 16 / all 32 | 56/68 (82.3%) | 82/82 (100.0%) | 56/68, 82/82 | 56/68, 82/82 | 56/68, 82/82 | 56/68, 82/82 | 44/48, 106/106 | 118/140, 158/158 |
| `buses.eqn --collapse` | 4 | all 16 / all 32 | 66/76 (86.8%) | 78/78 (100.0%) | 66/76, 78/78 | 66/76, 78/78 | 66/76, 78/78 | 66/76, 78/78 | 62/68, 94/94 | 138/156, 158/158 |
| `clash_instances.eqn` | 2 | all 4 / all 8 | 19/24 (79.1%) | 26/26 (100.0%) | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 20/22, 34/34 | 40/48, 50/50 |
| `clash_selects.eqn` | 3 | all 8 / all 16 | 35/42 (83.3%) | 44/44 (100.0%) | 35/42, 44/44 | 35/42, 44/44 | 35/42, 44/44 | 35/42, 44/44 | 26/28, 56/56 | 74/86, 88/88 |
| `clash_ties.eqn` | 2 | all 4 / all 8 | 25/32 (78.1%) | 46/46 (100.0%) | 25/32, 46/46 | 25/32, 46/46 | 25/32, 46/46 | 25/32, 46/46 | 24/26, 62/62 | 52/64, 82/82 |
| `clash_ties.eqn --collapse` | 2 | all 4 / all 8 | 19/24 (79.1%) | 26/26 (100.0%) | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 16/18, 34/34 | 40/48, 50/50 |
| `clash_wires.eqn` | 2 | all 4 / all 8 | 19/24 (79.1%) | 26/26 (100.0%) | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 20/22, 34/34 | 40/48, 50/50 |
| `cmp4.eqn` | 8 | all 256 / all 512 | 886/972 (91.1%) | 974/974 (100.0%) | 886/972, 974/974 | 886/972, 974/974 | 886/972, 974/974 | 886/972, 974/974 | 882/952, 1006/1006 | 1786/1956, 1958/1958 |
| `f3_blocked.eqn` | 6 | all 64 / all 128 | 115/128 (89.8%) | 130/130 (100.0%) | 115/128, 130/130 | 115/128, 130/130 | 115/128, 130/130 | 115/128, 130/130 | 117/124, 154/154 | 240/264, 266/266 |
| `f3_interleaved.eqn` | 6 | all 64 / all 128 | 57/64 (89.0%) | 66/66 (100.0%) | 57/64, 66/66 | 57/64, 66/66 | 57/64, 66/66 | 57/64, 66/66 | 71/76, 90/90 | 124/136, 138/138 |
| `keywords.eqn` | 2 | all 4 / all 8 | 19/24 (79.1%) | 26/26 (100.0%) | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 19/24, 26/26 | 20/22, 34/34 | 40/48, 50/50 |
| `keywords_wide.eqn` | 4 | all 16 / all 32 | 57/68 (83.8%) | 82/82 (100.0%) | 57/68, 82/82 | 57/68, 82/82 | 57/68, 82/82 | 57/68, 82/82 | 48/50, 106/106 | 120/140, 158/158 |
| `keywords_wide.eqn --collapse` | 4 | all 16 / all 32 | 53/60 (88.3%) | 62/62 (100.0%) | 53/60, 62/62 | 53/60, 62/62 | 53/60, 62/62 | 53/60, 62/62 | 52/54, 78/78 | 112/124, 126/126 |
| `long_line.eqn` | 3000 | random 4096 / random 4096 | 38/30004 (0.1%) | 67/30006 (0.2%) | 38/30004, 67/30006 | 38/30004, 67/30006 | 38/30004, 67/30006 | 38/30004, 67/30006 | 38/41990, 67/42006 | 124/66004, 184/66006 |
| `mux4_pick.eqn` | 6 | all 64 / all 128 | 54/64 (84.3%) | 66/66 (100.0%) | 54/64, 66/66 | 54/64, 66/66 | 54/64, 66/66 | 54/64, 66/66 | 36/36, 90/90 | 118/136, 138/138 |
| `mux4_shared.eqn` | 5 | all 32 / all 64 | 60/70 (85.7%) | 72/72 (100.0%) | 60/70, 72/72 | 60/70, 72/72 | 60/70, 72/72 | 60/70, 72/72 | 60/66, 92/92 | 128/146, 148/148 |
| `nesting_500.eqn` | 1 | all 2 / all 4 | 10/14 (71.4%) | 16/16 (100.0%) | 10/14, 16/16 | 10/14, 16/16 | 10/14, 16/16 | 10/14, 16/16 | 2/2, 20/20 | 20/26, 28/28 |
| `nots_4001.eqn` | 1 | all 2 / all 4 | 10/14 (71.4%) | 16/16 (100.0%) | 10/14, 16/16 | 10/14, 16/16 | 10/14, 16/16 | 10/14, 16/16 | 6/6, 20/20 | 20/26, 28/28 |
| `shared_xor.eqn` | 4 | all 16 / all 32 | 44/52 (84.6%) | 54/54 (100.0%) | 44/52, 54/54 | 44/52, 54/54 | 44/52, 54/54 | 44/52, 54/54 | 48/52, 70/70 | 94/108, 110/110 |
| `sift_passes.eqn` | 5 | all 32 / all 64 | 103/118 (87.2%) | 120/120 (100.0%) | 103/118, 120/120 | 103/118, 120/120 | 103/118, 120/120 | 103/118, 120/120 | 103/110, 140/140 | 214/242, 244/244 |
| `simplify.eqn` | 2 | all 4 / all 8 | 25/32 (78.1%) | 34/34 (100.0%) | 25/32, 34/34 | 25/32, 34/34 | 25/32, 34/34 | 25/32, 34/34 | 20/22, 42/42 | 52/64, 66/66 |
| `sym7.eqn` | 7 | all 128 / all 256 | 283/314 (90.1%) | 412/412 (100.0%) | 283/314, 412/412 | 283/314, 412/412 | 283/314, 412/412 | 283/314, 412/412 | 283/294, 476/476 | 578/638, 768/768 |
| `sym7.eqn --collapse` | 7 | all 128 / all 256 | 173/186 (93.0%) | 188/188 (100.0%) | 173/186, 188/188 | 173/186, 188/188 | 173/186, 188/188 | 173/186, 188/188 | 189/198, 216/216 | 358/382, 384/384 |

The cases `empty_outorder.eqn`, `nesting_3000.eqn`, `nesting_501.eqn`, `not_ascii_name.eqn`,
`not_utf8.eqn` and `output_twice.eqn` are refused by `urmux bdd`, as they must be, and have no row.

In every plain netlist but that of `9sym.eqn`, in every style, the faults left undetected are
exactly the ties stuck at their own value: the stem of `1'b0` (or `tie_lo`) stuck at 0, that of
`1'b1` (or `tie_hi`) stuck at 1, and every pin on a tie stuck at the tie's value. No vector can
tell those apart from the fault-free netlist. The plain `9sym.eqn` leaves 16 other faults
undetected in `cpl`, where the generic netlist leaves 10. The testable netlists have no tie, and every one of them that is simulated
on every vector detects every fault, except the testable `9sym.eqn`.

## Undetected faults of the testable netlists

The paper claims that no undetected fault remains. The run above leaves these in the testable
netlists, which are the same in the generic netlist and in every single-rail style (with A0 and A1
for A and B in `kit`); the dual-rail netlist of `9sym.eqn` leaves them on the rails that carry them.

`9sym.eqn` counts the ones of its nine inputs with full adders and reads the sums and carries as
variables, so `f` is a diagram over b3, b2, b1 and b0, and `b2` and `b3` one over m2 and k2. Its
inputs never drive every combination of those signals, and the faults below need one that no vector
makes. `f`'s diagram reads b3 at `u7_0` only where b2 b1 b0 is 011, 100, 101 or 110 (3 to 6 ones,
where f is 1), while b3 is 1 only for 8 and 9 ones, where b2 b1 b0 is 000 or 001. `b2`'s node
`u6_1` is read only where m2 is 1, and passes its B input only where k2 is 1, which is again 8 or 9
ones, where f is 0 whatever b2 is.

| Fault | Reason |
|---|---|
| `net b3_n stuck-at-0` | changes `b3_select` only where b3 = 1 and `t` = 1, and `u7_0` is not read there |
| `net b3_select stuck-at-0` | changes `u7_0`'s select only where b3 = 1 |
| `pin b3_inverter.A (n6_3) stuck-at-1` | makes `b3_n` 0, seen only where b3 = 1 and `t` = 1 |
| `pin b3_restore.A (n6_3) stuck-at-0` | changes `b3_select` only where b3 = 1 and `t` = 0 |
| `pin b3_restore.B (b3_n) stuck-at-0` | changes `b3_select` only where b3 = 1 and `t` = 1 |
| `pin u7_0.B (t) stuck-at-0`, `stuck-at-1` | `u7_0` passes B only where b3 = 1 |
| `pin u7_0.S (b3_select) stuck-at-0` | differs only where b3 = 1 |
| `pin u6_1.B (t) stuck-at-0`, `stuck-at-1` | `u6_1` passes B only where k2 = 1 and is read only where m2 = 1, so only for 8 or 9 ones, where f does not depend on b2 |
| `pin u6_1.S (k2_select) stuck-at-0` | differs only where k2 = 1 and is read only where m2 = 1, the same |
| `pin u6_3.S (m2_select) stuck-at-0` | makes b3 = 0 only where m2 = k2 = 1, that is for 8 or 9 ones, where f is 0 with b3 = 0 as well |

These faults are redundant in the multi-level netlist, and the plain netlist leaves them (and
others on its ties) undetected too. They come from reading signals as variables, which the paper's
claim does not cover. `9sym.eqn --collapse`, one diagram of the nine inputs, detects all 288 faults
of its testable netlist, as the paper claims. The mapping with select drivers leaves the same faults
on its own nets: `net b3_n`, `net b3_select` and `net select3_b` stuck-at-0, `pin u6_1.A (t)`
stuck-at-0 and stuck-at-1, `pin u6_1.S (select8_n)` and `pin u6_3.S (select10_n)` stuck-at-1,
`pin b3_inverter.A (n6_3)` stuck-at-1, `pin b3_restore.A (b3_n)`, `pin b3_restore.B (n6_3)` and
`pin select3_b_cell.A (b3_select)` stuck-at-0, `pin u7_0.B (t)` stuck-at-0 and stuck-at-1, and
`pin u7_0.S (select3_b)` stuck-at-0, 14 in all. An inverted select line swaps the children, so
`u6_1.A` and a select stuck at 1 there are `u6_1.B` and a select stuck at 0 of the generic netlist.
In `cpl` the testable `9sym.eqn` leaves 16 of its 1132 faults undetected: `net b3_select`
stuck-at-0 and `net b3_select_n` stuck-at-1, `pin u6_1.B (t)`, `pin u6_1.B_N (t_n)` and `pin u6_1.S
(k2_select)` stuck-at-0, `pin u6_3.S_N (m2_select_n)` stuck-at-1, `pin b3_restore.A (n6_3)` and
`pin b3_restore.B (n6_3_n)` stuck-at-0 with `pin b3_restore.A_N (n6_3_n)` and `pin b3_restore.B_N
(n6_3)` stuck-at-1, `pin u7_0.B (t)` and `pin u7_0.B_N (t_n)` stuck-at-0 and stuck-at-1, `pin
u7_0.S (b3_select)` stuck-at-0 and `pin u7_0.S_N (b3_select_n)` stuck-at-1. They are the faults of
the generic netlist on both rails, less b3's inverter, which is no cell in `cpl`. Its
`--collapse` netlist detects all 588. The miss is listed in `signoff/pending` as
`plan:bdd:testable_9sym`.

The testable `long_line.eqn`, an AND of 3000 inputs, leaves 29939 of its 30006 faults undetected on
the random set (41939 of 42006 with select drivers), which is every fault but the 67 listed here.
In `cpl` it leaves 65822 of 66006, where the complement stems of the inputs and the complement rails
near the output add to the detected ones.

| Detected fault sites | Values |
|---|---|
| `net t` | stuck-at-0 and stuck-at-1 |
| `net n0_2987`, `net n0_2988`, `net n0_2989` | stuck-at-1 |
| `net n0_2990` to `net n0_2998`, and `net n0_2999 (f)` | stuck-at-0 and stuck-at-1 |
| `pin u0_2987.A (t)`, `pin u0_2988.A (t)`, `pin u0_2988.B (n0_2987)`, `pin u0_2989.B (n0_2988)` | stuck-at-1 |
| `pin u0_2990.A (t)` | stuck-at-0 |
| `pin u0_2990.B (n0_2989)` | stuck-at-1 |
| `pin u0_2991.A (t)` to `pin u0_2999.A (t)`, and `pin u0_2991.B (n0_2990)` to `pin u0_2999.B (n0_2998)` | stuck-at-0 and stuck-at-1 |

A fault at the node that selects on input k shows only on a vector whose inputs x0 to x(k-1) are
all 1, which one in 2^k random vectors is, and a select pin or an input stem needs every other
input at 1. So the 4096 vectors reach only the dozen levels nearest the output, and the faults
below them are undetected for want of vectors, not because they are redundant. `8bit-and.eqn`, the
same chain over eight inputs, detects all 86 faults of its testable netlist on every vector.
`urmux faults` on the netlist prints every undetected fault by name.

## The testable part of `bdd_demo`

The block `bdd_demo` holds one testable part, `f_testable`, which is `f3_interleaved.eqn` in the
CMOS style with `testable = true` in `flow/bdd_demo/block.toml` (section The block `bdd_demo` of
[blocks.md](blocks.md)). It is six `urmux_mux2_1` and one `urmux_inv_1`, with no tie cell, and
brings its test input out as `f_testable_t`. The block's Icarus run drives every vector of the part
at `f_testable_t` = 0 against F and at 1 against !F, 64 vectors each, and a part that fails either
pass fails the block. The bus test holds `f_testable_t` at 0.
