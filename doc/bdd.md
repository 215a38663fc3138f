# BDD-to-netlist tool

`urmux bdd` turns logic equations into a netlist of 2:1 multiplexers, one per node of a reduced
ordered binary decision diagram (ROBDD), and `urmux map` maps that netlist onto one of the
library's MUX2 styles. Every node f = x'·f0 + x·f1 becomes a MUX2 with A = f0, B = f1 and S = x.
All outputs share one diagram by default, so a subfunction that several outputs need is built once.

```
urmux bdd adder.eqn -o build/bdd/adder.v                 # generic netlist and build/bdd/adder.txt
urmux bdd f.eqn -o f.v --order a1,b1,a2,b2,a3,b3          # your own variable order
urmux bdd cmp4.eqn -o cmp4.v --order sift                 # an order found by sifting from INORDER
urmux bdd sym7.eqn -o sym7.v --collapse                   # every output over the inputs alone
urmux bdd adder3.v --top adder3 -o adder3_bdd.v --module adder3_bdd   # combinational Verilog
urmux map --style ptl build/bdd/adder.v -o adder_ptl.v   # onto urmux_mux2ptl_1
urmux map --style cmos --simplify build/bdd/adder.v -o adder_cmos.v   # terminal-only nodes as inverters or wires
urmux map --style cpl build/bdd/adder.v -o adder_cpl.v   # dual rail, each output with its complement
urmux bdd f.eqn -o f_testable.v --testable                # the function while t is 0, its complement while t is 1
urmux faults adder_ptl.v                                  # every single stuck-at fault of a netlist
```

The commands also run as `python -m urmux bdd`, `python -m urmux map` and `python -m urmux faults`.

## Input

The equations are in ABC's eqn form. `INORDER` lists the inputs and `OUTORDER` the outputs, and
every other statement defines one signal. A statement ends with `;` and `#` starts a comment.

| Operator | Meaning | Binds |
|---|---|---|
| `!` | not | tightest |
| `*` | and | |
| `^` | exclusive or | |
| `+` | or | loosest |

Parentheses group, and `0` and `1` are constants. A signal may read any other defined signal, in
any order of definition. Signal names are ASCII letters, digits, `_`, `[`, `]` and `.`, and the
file is UTF-8 text (a byte order mark is allowed). Parentheses may nest 500 levels deep, and a
line may be as long as you like, because a long chain of one operator is read into a balanced
tree.

`urmux bdd` refuses, with a one-line message that names the file and, where there is one, the
line, and with exit status 2: a syntax error, bytes that are not UTF-8, deeper nesting, an
undefined signal, a signal defined twice, a cycle among defined signals, an `INORDER` or
`OUTORDER` that is empty or names a signal twice, and an order that omits or repeats an input.
Input that still overflows the reader's recursion ends the same way, and so do a `--module`,
`--max-nodes` or `--sift-passes` that the sections below do not allow, an order that names a
defined signal with `--collapse`, `--sift-passes` without `--order sift`, and a `--report` that is
the netlist itself.
No output file is left behind in any of these cases. `urmux map` reads only netlists that `urmux bdd` wrote, line by
line, and refuses any other file in the same way. The cases are in `tests/cases/bdd/` and
`tests/test_bdd.py` runs each of them.

## Verilog input

When you hold the function as combinational Verilog, give the file and its top module. `urmux
bdd` runs Yosys and ABC on it in a folder of its own and reads the equations that ABC writes, as
it reads an eqn file.

```
urmux bdd tests/cases/bdd/adder3.v --top adder3 -o build/bdd/adder3_bdd.v --module adder3_bdd
urmux bdd tests/cases/bdd/mux4.sv --top mux4 -o build/bdd/mux4_bdd.v --module mux4_bdd --order sift
```

| Step | Commands |
|---|---|
| Yosys (`yosys -s synth.ys`) | `read_verilog FILE` for `.v`, or the built-in `read_slang FILE --top NAME` for `.sv`, with the file's full path; `hierarchy -check -top NAME; proc; tribuf; synth -flatten -top NAME; write_json synth.json; write_blif synth.blif` |
| check | every cell of `synth.json` must be a simple gate (`$_AND_`, `$_OR_`, `$_XOR_`, `$_MUX_`, `$_NOT_` and their kin), with no `x` or `z` value and no loop |
| ABC (`yosys-abc -f abc.script`) | `read_blif synth.blif; strash; collapse; write_eqn abc.eqn` |

`synth` maps the design onto Yosys's simple gates, and ABC collapses every output into one
expression over the inputs, so the equations hold no internal signal. `--max-nodes` bounds only
the diagram that `urmux bdd` builds afterwards, so each tool is stopped after 600 s instead. The tools run with `TMPDIR`
set to `/tmp`, because ABC can hang where it is long. `tribuf` runs before `synth`, because
`synth` alone turns a tri-state driver into a plain wire. A design with a flip-flop, a latch, a
tri-state driver or port, an undefined value or a combinational loop is refused with exit status
2 and a message that names the cell, its type, its place in the source where Yosys kept it, and
the nets it drives, and no file is written. `urmux bdd tests/cases/bdd/flipflop.v --top flipflop -o
ff.v` printed at commit 2192476

```
urmux bdd: tests/cases/bdd/flipflop.v: the design holds a flip-flop, $auto$ff.cc:337:slice$76 ($_DFF_P_, flipflop.v:8.3-8.36), driving q; urmux bdd takes combinational logic only
```

A syntax error ends the same way with the first error that the reader printed, and so does a `--top`
that names no module of the file or a file that is neither `.v` nor `.sv`. Where `yosys` or
`yosys-abc` is not on `PATH`, the tool says which one is missing and stops with exit status 2.

The netlist's module keeps the source's ports, and a bus keeps its range, so `input [2:0] a` of the
source is `input [2:0] a` in the generic netlist and in every netlist that `urmux map` writes from
it, and `output [0:2] r` stays `[0:2]`. A port of one bit is a single signal, whatever its range.
The module is named after the file's stem unless you give `--module`. The variable order is the
`INORDER` that ABC writes, the ports in the order of the source with each bus from its right-hand
bit. That is seldom a good order, so `--order sift` is worth a try. Orders name bits as `a[0]`.

The report begins with the versions of Yosys and ABC, the two commands with their scripts, and the
folder of logs. That folder is named after the report with `.synth` (`adder3_bdd.synth/` beside
`adder3_bdd.txt`) and holds `synth.ys`, `yosys.log`, `synth.json`, `synth.blif`, `abc.script`,
`abc.log` and `abc.eqn`. The tools read the source where it lies, so its includes are found. A run
that is refused leaves no folder.

Equations of an eqn file that name bits the same way get the same buses. Where the inputs, or the
outputs, hold every bit `a[0]` to `a[n-1]` of a plain name `a`, and no other signal is named `a`
or is a bit of `a`, the module declares `input [n-1:0] a`. Any other name with brackets stays a
single escaped signal (`\x[1] ` without an `x[0]`, or a bit of an internal signal). A block part
with bus ports is joined to the top's single ports by a concatenation in the bus's order.

`tests/test_bdd.py` simulates every netlist of the Verilog cases, generic and in every style,
plain and, in the styles with stronger cells (`cmos`, `ptl`, `kit`; `tg` and `cpl` take none),
with `--simplify --strong-roots --buffer-selects 1`, on every input vector against the
Verilog source itself (Icarus runs the source's module beside the netlist, each port joined by name
to the same bits), and against ABC's equations. It does so in ABC's order and in the sifted
one. The counts below are from `urmux bdd FILE --top NAME -o OUT` and `urmux map` at commit
2192476.

| Case (`tests/cases/bdd/`) | Order | Nodes | Vectors | `cmos` / `ptl` / `tg` / `kit` transistors |
|---|---|---|---|---|
| `adder3.v`, 3-bit adder with carry in and out | a[0] a[1] a[2] b[0] b[1] b[2] cin | 64 | 128 | 772 / 580 / 644 / 776 |
| `adder3.v` | sifted, a[0] b[0] cin a[1] b[1] a[2] b[2] | 33 | 128 | 400 / 301 / 334 / 404 |
| `mux4.sv`, 4-to-1 multiplexer as a `case` | d[0] to d[3], s[0], s[1] | 29 | 64 | 352 / 265 / 294 / 356 |
| `mux4.sv` | sifted, s[0] s[1] d[0] to d[3] | 7 | 64 | 88 / 67 / 74 / 92 |
| `bus_ranges.v`, buses `[0:1]`, `[4:2]`, `[0:2]`, `[3:1]` | p[1] p[0] q[2] q[3] q[4] unused | 9 | 64 | 112 / 85 / 94 / 116 |
| `bus_ranges.v` | sifted, q[2] q[3] p[1] q[4] p[0] unused | 7 | 64 | 88 / 67 / 74 / 92 |

The cases `flipflop.v`, `latch.v`, `tristate.v`, `inout.v`, `undefined.v`, `loop.v`, `garbled.v`
and `garbled.sv` must be refused, and a run with `yosys` or `yosys-abc` taken off `PATH` must stop
with its message.

## Diagrams

Every equation of the file is a root of one shared (multi-rooted) ROBDD in one variable order. A
subfunction that two equations need is therefore one node, and one MUX2, even where the equations
read different inputs. In `shared_xor.eqn`, f = a·(c ⊕ d) and g = b + (c ⊕ d) both need the three
nodes of c ⊕ d, so the netlist holds 5 nodes where the two diagrams alone hold 8. The diagram has
no complement edges, so every node is exactly one MUX2.

A defined signal that other equations read is a variable of those equations and the root of its
own equation. It is not expanded into them, so a ripple-carry adder becomes one small diagram per
bit chained through its carries, 8 nodes a bit and 32 for `adder4.eqn`.

The variable order is `--order` if you give it and `INORDER` otherwise. It must name every input
once, and may name defined signals too. A read signal that the order does not name is placed
before the inputs in the order of definition, so a carry comes first in its bit.

### Collapsed equations

`--collapse` expands every defined signal into the inputs, so that each output is a function of
the inputs alone and only the outputs are roots. Use it to compare a count with a published count
of a whole function. The order may then name inputs only. The 7-input symmetric function of
`sym7.eqn` (1 when two to four inputs are 1) is written with full adders and takes 37 nodes with
its adder signals as variables, and 21 collapsed. The 4-bit adder takes 50 nodes collapsed, and
the 32-bit adder of the benchmark 1744 (`urmux bdd FILE -o FILE.v --collapse` at commit 9138f45,
with the adder's equations from `urmux.bdd.benchmark.ripple_adder(32)`).

## Order search

`--order sift` searches a variable order by Rudell's sifting, starting from `INORDER`, and
`--order sift:ORDER` starts from an order of your own (`--order sift:a3,b3,a2,b2`). Each pass takes
the variables in falling order of their node counts and moves each one through every level by
swapping it with its neighbour, to the nearer end first and then to the other end. The variable
is left at the level where the diagram was smallest. It stops moving in one direction once the
diagram has grown to twice its size before the variable moved, because the far levels of a bad
direction cost the most time. Passes repeat until one gains nothing or `--sift-passes N` passes
have run (default 4). Read signals that are variables are sifted with the inputs.

Sifting never returns a larger diagram than the order it starts from, because the start is one of
the levels each variable passes. The same file, start order and bound always give the same order.
The tool builds the diagram again in the order found and stops with an error if that count
differs from the one that sifting kept. Sifting is a heuristic and finds no least order in
general. The table gives what `urmux bdd CASE -o CASE.v --order sift` reported at commit 9138f45.

| Case | Order given | Nodes | Order found | Nodes | Passes |
|---|---|---|---|---|---|
| `cmp4.eqn`, 4-bit comparator (gt, eq, lt) | a3 a2 a1 a0 b3 b2 b1 b0 | 119 | a3 b3 a2 b2 a1 b1 a0 b0 | 32 | 2 |
| `f3_blocked.eqn` | a1 a2 a3 b1 b2 b3 | 14 | a1 b1 a2 b2 a3 b3 | 6 | 2 |
| `sift_passes.eqn` | x0 x1 x2 x3 x4 | 13 | x4 x1 x0 x3 x2 | 6 | 3 |
| `sym7.eqn`, adder signals as variables | s1 c1 s2 c2 b0 k1 b1 b2 x1 to x7 | 37 | s1 c1 s2 c2 b1 b0 k1 b2 x1 to x7 | 36 | 2 |

`sift_passes.eqn` reaches 7 nodes in its first pass and 6, the least of all 120 orders of its
inputs, in its second. In each row the last pass gained nothing. A signal named `sift` can't be
the whole of an order, because `--order sift` always means sifting.

## Report

The report beside the netlist (or `--report`) is also printed. For `urmux bdd cmp4.eqn -o
cmp4.v --order sift` it reads

```
ROBDD of cmp4.eqn, shared, read signals as variables, order by sifting from INORDER, at most 4 passes
order given: a3 a2 a1 a0 b3 b2 b1 b0; 119 nodes
order found: a3 b3 a2 b2 a1 b1 a0 b0; 32 nodes after 2 passes, the last of which gained nothing
order: a3 b3 a2 b2 a1 b1 a0 b0
group 0: outputs gt eq lt; order a3 b3 a2 b2 a1 b1 a0 b0; 32 nodes
output gt: 11 nodes alone
output eq: 12 nodes alone
output lt: 11 nodes alone
unshared: 34 nodes, the sum of the signals alone
shared: 32 nodes
total: 32 nodes
```

| Line | Contents |
|---|---|
| `ROBDD of` | the file, whether read signals are variables or collapsed, and where the order came from |
| `order given`, `order found` | with `--order sift` only: the start order and the order found, each with its count, and the passes run |
| `order` | the order of the diagram, read signals included |
| `group G` | signals that read the same variables, their order, and the nodes under them |
| `output NAME`, `signal NAME` | the nodes of one output or read signal in a diagram of its own |
| `unshared` | the sum of the counts of the signals alone |
| `shared`, `total` | the nodes of the shared diagram, which are the MUX2 instances of the netlist |

## Size limit

An equation that is written flat, over the inputs alone, can make diagrams that outgrow any
memory. `urmux bdd` therefore counts every node that its managers make, including the nodes of
intermediate results that drop out of the reduced diagrams, because those take memory too. Once
the count passes `--max-nodes N` (default 8,000,000) the tool stops with exit status 2 and a
message that gives the count reached and the signal being built, and it writes no file. The node
counts of the report are those of the reduced diagrams, which are smaller. The table of computed
results is emptied whenever it holds as many entries as the bound, and freed when a diagram is
done, so memory grows with the node count and not beyond it. Emptying the table costs time only
and changes no diagram. With `--order sift`, the nodes that sifting makes while it swaps levels,
and those of the diagram built again in the order found, count against the bound too, and a stop
during the swaps names them.

The default comes from `/usr/bin/time -v` on flat multipliers that the function `multiplier` of
`tests/test_bdd.py` writes (a carry-save tree and a final adder, every product bit an expression
of the inputs only). The runs were made at commit f37426e on one core of this machine, as

```
.venv/bin/python -c "import sys; sys.path.insert(0, 'tests'); import test_bdd; open('build/bdd/multiplier11.eqn', 'w').write(test_bdd.multiplier(11))"
/usr/bin/time -v taskset -c 1 .venv/bin/urmux bdd build/bdd/multiplier11.eqn -o build/bdd/multiplier11.v
/usr/bin/time -v taskset -c 1 .venv/bin/urmux bdd build/bdd/multiplier11.eqn -o build/bdd/multiplier11.v --max-nodes 1
```

and likewise for 10 and 12 bits. The run with `--max-nodes 1` stops at the first node, so its peak
is that of reading the equations.

| Multiplier | Equations (MB) | Nodes made | Nodes reduced | Peak, reading only (MiB) | Peak (MiB) | Bytes per node made |
|---|---|---|---|---|---|---|
| 10 x 10 | 3.0 | 1,075,394 | 87,148 | 192.9 | 504.4 | 304 |
| 11 x 11 | 7.0 | 3,017,482 | 249,632 | 419.0 | 1351.4 | 324 |
| 12 x 12 | 15.4 | stopped at 8,000,001 | none written | 886.5 | 2812.4 | 252 |

The peaks are the maximum resident set sizes that `/usr/bin/time` printed, and the bytes per node
are the difference of the two peaks over the nodes made. The node counts are the tool's own, as
`--max-nodes 1075393` on the 10 x 10 multiplier stops at 1,075,394 nodes. The 12 x 12 multiplier
stopped at the default bound, with exit status 2 and no file written.

The diagrams take at most about 330 bytes per node made, so the default bound keeps them below
about 2.6 GB. The equations are read before the bound applies, and their parse trees take memory
of their own (887 MiB for the 15 MB of the 12 x 12 multiplier), so the largest run above peaked at
2.7 GiB.

## Netlists

`urmux bdd` writes a Verilog module with one `urmux_bdd_mux2` instance per node and the model of
that generic cell at the end of the file, and the report above.
`urmux map` replaces the generic cell and ties the constants to the tie cells of the same library.

| Style | MUX2 cell | Tie cells | Transistors per MUX2 |
|---|---|---|---|
| `cmos` | `urmux_mux2_1` | `urmux_tiehi`, `urmux_tielo` | 12 |
| `ptl` | `urmux_mux2ptl_1` | `urmux_tiehi`, `urmux_tielo` | 9 |
| `tg` | `urmux_mux2tg_1` | `urmux_tiehi`, `urmux_tielo` | 10 |
| `kit` | `sg13g2_mux2_1` | `sg13g2_tiehi`, `sg13g2_tielo` | 12 |
| `cpl` | `urmux_mux2cpl_1`, dual rail | `urmux_tiehi`, `urmux_tielo` | 10 |

`urmux map --simplify` maps a node whose children are the two terminals to something smaller
than a MUX2. With A = 1 and B = 0 the node is Y = !S and becomes the style's inverter
(`urmux_inv_1`, or `sg13g2_inv_1` for `kit`). With A = 0 and B = 1 it is Y = S and becomes a wire,
so its readers take the select signal itself. The option is off by default, because the
test methods of the library rely on one node being exactly one MUX2 cell. The command prints the
node count of the netlist beside its cell count, for example
`cmos: 32 nodes; 30 cells (24 x urmux_mux2_1, 4 x urmux_inv_1, 2 tie cells), 4 wires; 300 transistors`
for `adder4.eqn`, where the four nodes of each bit that test the last input become two inverters
and two wires.

Two further options give a netlist the drives of a block. `--strong-roots` maps every node that
drives an output to the style's stronger cell (`urmux_mux2_2`, `urmux_mux2ptl_2` or
`sg13g2_mux2_2`, and `urmux_inv_4` or `sg13g2_inv_4` for a simplified root). `--buffer-selects N`
drives every select line that selects at least N MUX2 cells through one driver cell. A line of
fewer than 2N cells gets the buffer (`urmux_buf_2`, or `sg13g2_buf_2` for `kit`), and a line of 2N
or more gets the stronger inverter (`urmux_inv_4`), which has about twice the buffer's output
drive. The MUX2 cells on an inverted line take their children swapped (Y = nS ? A : B). The drivers
are named `selectK_b_cell` and `selectK_n_cell` after the nets `selectK_b` and `selectK_n` that
they drive. Inverters and wires of `--simplify` keep reading the select itself. The transmission-gate
style has no stronger cells yet, so both options are refused for it.

```
urmux map --style cmos --simplify --strong-roots --buffer-selects 2 build/bdd/adder.v -o adder_cmos.v
```

maps `adder4.eqn` to `cmos: 32 nodes; 38 cells (16 x urmux_mux2_1, 8 x urmux_mux2_2, 4 x
urmux_inv_1, 4 x urmux_inv_4, 4 x urmux_buf_2, 2 tie cells), 4 wires; 372 transistors`. Each a line
selects four MUX2 cells and gets an inverter, and each carry line selects two and gets a buffer.
The tests hold the driver counts for N from 1 to 5 and simulate every input vector of each mapping.

### Dual-rail netlists

`urmux map --style cpl` maps the diagram onto `urmux_mux2cpl_1`, the complementary pass-transistor
MUX2, which takes every input with its complement and drives Y and its complement Y_N. Every node
becomes one cell. Its A and A_N take the true and the complement rail of the low child, B and B_N
those of the high child, and S and S_N the select and its complement. The complement of a primary
input comes from one `urmux_inv_1`, placed for every input that selects a cell, and a read signal
(a carry of `adder4.eqn`) takes its complement from the Y_N of its own node, so it needs no
inverter. A terminal is a tie pair. The 0-terminal is `urmux_tielo` on the true rail and
`urmux_tiehi` on the complement rail, and the 1-terminal the other way round, so a netlist that
reaches either terminal holds both tie cells.

```
urmux map --style cpl build/bdd/f3_interleaved.v -o f_cpl.v
```

prints `cpl: 6 nodes; 14 cells (6 x urmux_mux2cpl_1, 6 x urmux_inv_1, 2 tie cells); 76 transistors`
for `f3_interleaved.eqn`: six cells of 10 devices, six inverters of 2 and the two tie cells of 2.

The module keeps its ports and gets one complement output beside each output, directly after it
in the port list and in the declarations.

| Output | Complement output | Example |
|---|---|---|
| a single signal | the signal's name with `_n` | `F_n` beside `F` |
| a bus | a bus of the same range, named with `_n` | `output [1:0] y_n;` beside `output [1:0] y;` |
| an escaped signal | the escaped name with `_n` | `\x[1]_n ` beside `\x[1] ` |

Where a signal or a bus of the netlist, the base of a bit, or the module already has that name,
`_` is appended until the name is free. In `tests/cases/cpl/clash_complements.eqn` the complement
of F is `F_n_`, because an output is named `F_n`, whose own complement is `F_n_n`, and the input
`y_n` moves the complement bus of y to `y_n_`. The complement nets take the same suffix, `n0_5_n`
for the node `n0_5` and `a1_n` for the inverter of `a1`, whose instance is `a1_n_cell`.

The library has no stronger, simplified or MUX4 dual-rail cell, so `--simplify`, `--strong-roots`,
`--buffer-selects` above 0 and `--mux4` are refused for this style with a message and exit status
2. A netlist of `urmux bdd --testable` maps with its test input's inverter as `urmux_inv_1`, whose
output is the complement rail of `t`; the inverter of a read signal becomes no cell, because its
output's rails are the signal's, swapped. `urmux faults` reads a dual-rail netlist as two gates per
cell, one for each output, with the function below (Testable netlists, section Fault simulation).

The Verilog model of `urmux_mux2cpl_1` is written from the circuit, Y = !(S·B_N + S_N·A_N) and
Y_N = !(S·B + S_N·A), so each rail reaches only the output that it drives. The Icarus check of
`urmux.bdd.simulate` runs a netlist of this style on every vector and wants each output to be the
function and the port after it to be the complement. It refuses a netlist whose complement port
is missing or out of its place. A rail of the wrong polarity therefore fails even where the
outputs are right. `tests/test_bdd.py` applies `tests/cases/cpl/root_true_rail_inverted.patch`,
a deliberate bug that feeds the complement net `n0_3_n` to A of the root of F. F stays right on
all 64 vectors, and the check of F_n fails. A complement output left unconnected, tied to either
constant or driven from the true rail fails as well.

The counts of every case are these, from `urmux bdd` in the file's own order (ABC's for the
Verilog cases) and `urmux map --style cpl` at commit 6d9f8ea, with the `ptl` count beside them.
`tests/test_mux4.py` and `tests/test_bdd.py` simulate every one of them in `cpl` on every input
vector, the Verilog cases also against their source and in the sifted order, and the shared cases
with each set of options of the section Node counts (`long_line.eqn` on its 34 listed vectors).

| Case (`tests/cases/bdd/`) | Nodes | Inverters | `cpl` transistors | `ptl` transistors |
|---|---|---|---|---|
| `8bit-and.eqn` | 8 | 8 | 100 | 76 |
| `9sym.eqn` | 53 | 9 | 552 | 481 |
| `adder4.eqn` | 32 | 9 | 342 | 292 |
| `and2.eqn` | 2 | 2 | 28 | 22 |
| `bom.eqn` | 2 | 2 | 28 | 22 |
| `buses.eqn` | 7 | 4 | 82 | 67 |
| `clash_instances.eqn` | 2 | 2 | 28 | 22 |
| `clash_selects.eqn` | 4 | 3 | 50 | 40 |
| `clash_ties.eqn` | 3 | 2 | 38 | 31 |
| `clash_wires.eqn` | 2 | 2 | 28 | 22 |
| `cmp4.eqn` | 119 | 8 | 1210 | 1075 |
| `f3_blocked.eqn` | 14 | 6 | 156 | 130 |
| `f3_interleaved.eqn` | 6 | 6 | 76 | 58 |
| `keywords.eqn` | 2 | 2 | 28 | 22 |
| `keywords_wide.eqn` | 7 | 4 | 82 | 67 |
| `long_line.eqn` | 3000 | 3000 | 36004 | 27004 |
| `mux4_pick.eqn` | 6 | 6 | 76 | 58 |
| `mux4_shared.eqn` | 7 | 5 | 84 | 67 |
| `nesting_500.eqn` | 1 | 1 | 16 | 13 |
| `nots_4001.eqn` | 1 | 1 | 16 | 13 |
| `shared_xor.eqn` | 5 | 4 | 62 | 49 |
| `sift_passes.eqn` | 13 | 5 | 144 | 121 |
| `simplify.eqn` | 3 | 2 | 38 | 31 |
| `sym7.eqn` | 37 | 7 | 388 | 337 |
| `adder3.v` | 64 | 7 | 658 | 580 |
| `mux4.sv` | 29 | 6 | 306 | 265 |
| `bus_ranges.v` | 9 | 5 | 104 | 85 |

A dual-rail netlist has one more device per node than `ptl` and one inverter per input, and it
drives every function with its complement. In `adder4.eqn` and `sym7.eqn` the read signals select
without an inverter, and in `bus_ranges.v` the input `unused` gets none, because it selects no
cell.

### MUX4 cover

`urmux map --mux4` covers the diagram with MUX4 cells, Y = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0).
A node with select S1 and each child that no other cell or output reads become one MUX4. S0 is the
child's select, and the child's low and high children feed A0 and A1 (the node's low child) or A2
and A3 (its high child). A child that does not join feeds both inputs of its pair. The nodes are
taken parents first, so a node that has joined its parent is not a MUX4 of its own, and its
children are taken in turn. The plan's section "MUX4 trees" joins the children that test the next
variable of the order. The command reads a netlist without its order, so it joins a child that
tests any later variable, and where both children could join but test different variables, it
takes the low child and the high child stays a MUX2 (`mux4_pick.eqn` holds both cases).

A MUX4 needs a cell. `urmux_mux4ptl_1` is not drawn (the cell document's section "Pass-transistor
MUX4 tree, sizing"), so `--style ptl --mux4` instantiates the generic model `urmux_bdd_mux4`, which
the mapped file holds at its end, and counts it as the 15 devices of the tree that
`benches/mux4_sizing.sp` sizes. `--style kit --mux4` maps onto `sg13g2_mux4_1` (26 devices), and the
CMOS and transmission-gate styles have no MUX4, so `--mux4` is refused for them. A mapping with
MUX4 cells cannot yet go into a block, since the generic model has no layout. With
`--strong-roots` a node that drives an output stays the stronger MUX2. With `--buffer-selects` a
MUX4 counts once on each of its two select lines, and on an inverted S1 its pairs swap places
and on an inverted S0 the two inputs of each pair do. With `--simplify` a node that becomes an
inverter or a wire neither joins a MUX4 nor heads one.

The command prints the counts of the MUX4 mapping and, on the next line, those of the same mapping
with MUX2 cells only, for example for `f3_blocked.eqn`:

```
ptl: 14 nodes; 10 cells (5 x urmux_mux2ptl_1, 3 x urmux_bdd_mux4, 2 tie cells); 94 transistors
MUX2 only, ptl: 14 nodes; 16 cells (14 x urmux_mux2ptl_1, 2 tie cells); 130 transistors
```

Five MUX2 cells of 9 devices, three MUX4 cells of 15 and two tie cells of 2 make 94. The counts of
every case that the reader takes are these, from `urmux bdd` in the file's own order (ABC's for the
Verilog cases) and `urmux map --mux4` without further options, at commit 25885b9.
`tests/test_mux4.py` simulates every one of them with and without `--mux4`, in `ptl` and `kit`,
in `ptl` with `--simplify --strong-roots --buffer-selects 1 --mux4` and in `cpl`, on every input
vector against its equations, and the Verilog cases against their source; `long_line.eqn`, whose
3000 inputs hold no truth table, runs on 34 listed vectors (all ones, all zeros, and one input
low in each of 32 places).

| Case (`tests/cases/bdd/`) | Nodes | MUX2 cells with `--mux4` | MUX4 cells | `ptl` transistors, `--mux4` / MUX2 only | `kit` transistors, `--mux4` / MUX2 only |
|---|---|---|---|---|---|
| `8bit-and.eqn` | 8 | 0 | 4 | 64 / 76 | 112 / 104 |
| `9sym.eqn` | 53 | 17 | 13 | 352 / 481 | 550 / 644 |
| `adder4.eqn` | 32 | 8 | 8 | 196 / 292 | 312 / 392 |
| `and2.eqn` | 2 | 0 | 1 | 19 / 22 | 34 / 32 |
| `bom.eqn` | 2 | 0 | 1 | 19 / 22 | 34 / 32 |
| `buses.eqn` | 7 | 0 | 3 | 49 / 67 | 86 / 92 |
| `clash_instances.eqn` | 2 | 0 | 1 | 19 / 22 | 34 / 32 |
| `clash_selects.eqn` | 4 | 2 | 1 | 37 / 40 | 58 / 56 |
| `clash_ties.eqn` | 3 | 1 | 1 | 28 / 31 | 46 / 44 |
| `clash_wires.eqn` | 2 | 0 | 1 | 19 / 22 | 34 / 32 |
| `cmp4.eqn` | 119 | 74 | 15 | 895 / 1075 | 1286 / 1436 |
| `f3_blocked.eqn` | 14 | 5 | 3 | 94 / 130 | 146 / 176 |
| `f3_interleaved.eqn` | 6 | 0 | 3 | 49 / 58 | 86 / 80 |
| `keywords.eqn` | 2 | 0 | 1 | 19 / 22 | 34 / 32 |
| `keywords_wide.eqn` | 7 | 2 | 2 | 52 / 67 | 84 / 92 |
| `long_line.eqn` | 3000 | 0 | 1500 | 22504 / 27004 | 39008 / 36008 |
| `mux4_pick.eqn` | 6 | 2 | 2 | 52 / 58 | 84 / 80 |
| `mux4_shared.eqn` | 7 | 4 | 1 | 55 / 67 | 82 / 92 |
| `nesting_500.eqn` | 1 | 1 | 0 | 13 / 13 | 20 / 20 |
| `nots_4001.eqn` | 1 | 1 | 0 | 13 / 13 | 20 / 20 |
| `shared_xor.eqn` | 5 | 2 | 1 | 37 / 49 | 58 / 68 |
| `sift_passes.eqn` | 13 | 3 | 4 | 91 / 121 | 148 / 164 |
| `simplify.eqn` | 3 | 3 | 0 | 31 / 31 | 44 / 44 |
| `sym7.eqn` | 37 | 10 | 9 | 229 / 337 | 362 / 452 |
| `adder3.v` | 64 | 28 | 12 | 436 / 580 | 656 / 776 |
| `mux4.sv` | 29 | 14 | 5 | 205 / 265 | 306 / 356 |
| `bus_ranges.v` | 9 | 2 | 3 | 67 / 85 | 110 / 116 |

In `mux4_shared.eqn` the node of b is read by the roots of f and g and stays a MUX2, as does the
node of d, which both children of k's root read; the test holds that. A MUX4 that takes one child
replaces two MUX2 cells. In `ptl` that saves 3 devices (15 against 18), but `sg13g2_mux4_1` has 26
against the 24 of two `sg13g2_mux2_1`, so a `kit` mapping whose MUX4 cells mostly take one child,
as in chains like `8bit-and.eqn` and `long_line.eqn`, has more devices with `--mux4` than without.
The cover does not weigh that; it follows the plan's rule.

`urmux faults` reads a MUX4 mapping too, with the MUX4 at gate level and its six input pins as
fault sites. `and2.eqn` in `ptl` with `--mux4` is one MUX4 with A0 to A2 at 0 and A3 at 1 and two
tie cells: 22 faults, of which the ties stuck at their own value and the four pins that read them
stuck at that value, 6 in all, change no output (`tests/test_mux4.py`).

`urmux map` prints the transistor count of the mapped netlist beside the relative ordering that
An Efficient Physical Design of Fully-testable BDD-based Circuits reports in Table III (BCPL below
CPL and EEPL, which are below the standard-cell MUX realisation). That ordering is printed for
comparison only.

## Testable netlists

`urmux bdd --testable` replaces the 0-terminal of the diagram by a test input `t` (or the name that
`--test-input` gives) and the 1-terminal by `!t`, driven by one inverter, so that the netlist
computes the function while `t` is 0 and its complement while `t` is 1. A signal that another
equation reads is restored by one MUX2 and one inverter, so that it keeps its value for its readers
while `t` is 1. `urmux map` maps the generic inverter `urmux_bdd_inv` to the inverter of the style.
`urmux faults NETLIST` simulates every single stuck-at fault of a netlist that `urmux bdd` or
`urmux map` wrote and lists every fault that no vector detects. Both are described, with the
coverage of every case here, in [testability.md](testability.md).

## Names

A signal keeps its name in every netlist that the tools write, and in the testbench of the
simulation. A bit of a bus is written as a bit of the bus (`a[0]`), and any other name with
brackets or dots as an escaped identifier (`\x[1] `), and so is a name that is a keyword of SystemVerilog (IEEE 1800-2017, whose list holds every keyword of the
Verilog standards before it) or one of the two further words that Icarus reserves (`bool` and
`wreal`). A signal named `module` is written `\module `, so the netlist reads under any language
generation.

The signals are numbered in groups that read the same variables, in the order of each group's
first definition. `urmux bdd` names the wire and the instance of the node K that group G reaches
first `nG_K` and `uG_K`. A node that an earlier group reached keeps its name, so a netlist without
shared nodes is named as if each group had a diagram of its own. `urmux map`
adds the tie nets `tie_lo` and `tie_hi`, their cells `tie_lo_cell` and `tie_hi_cell`, the
select drivers of `--buffer-selects`, and in `cpl` the complement outputs, nets and inverters
(section Dual-rail netlists). Nets and instances share one name space in a Verilog module,
so a signal of the file with one of these names would be joined to another net. Where a name is
taken, the tool appends `_` until it is free (an input named `n0_0` moves the first wire to
`n0_0_`, and an input named `tie_lo` moves the tie net to `tie_lo_`). A file without such a clash
gets exactly the names above.

The module is named by `--module`, or else after the stem of the equations file. Every character
of the stem other than an ASCII letter, digit or `_` becomes `_`, a name that begins with a digit
gets a leading `_`, and a reserved word or a cell name gets a trailing `_`, so `9sym.eqn` gives
`_9sym` and `8bit-and.eqn` gives `_8bit_and`. A `--module` must be a plain name already. It is
refused when it holds any other character, begins with a digit, is a reserved word, or is
`urmux_bdd_mux2` or one of the MUX2, tie, inverter and buffer cells that `urmux map` places.

## Output files

Each file is written to a temporary file beside it and then renamed, so a failed run leaves no
part of its output. The folder of logs of Verilog input is copied beside the report after both
files are written. The files get the mode that your umask gives (0644 under umask 022, 0640
under 027). A message about a file that can't be written, such as an output path that is an
existing folder, names the path you gave.

## Node counts

`tests/test_bdd.py` holds the node counts against the hand counts and simulates every case on all
its input vectors with Icarus Verilog against the equations: the generic netlist and the `cmos`,
`ptl`, `tg`, `kit` and `cpl` mappings, with `verilog/urmux.v` and the kit's Verilog, and in `cpl`
each output's complement too. It also counts the
nodes of every case a second way, by enumerating the distinct subfunctions that fixing the first
variables of the order leaves, over truth tables, and holds the shared count, each signal's count
alone and every sifted order to that. The transistor counts are those that `urmux map` printed for
each case at commit 9138f45.

| Case (`tests/cases/bdd/`) | Order | Nodes | Hand count | Vectors | `cmos` / `ptl` / `tg` / `kit` transistors |
|---|---|---|---|---|---|
| `and2.eqn`, f = x0·x1 | x0, x1 | 2 | 2 | 4 | 28 / 22 / 24 / 32 |
| `f3_blocked.eqn`, F = a1b1 + a2b2 + a3b3 | a1, a2, a3, b1, b2, b3 | 14 | 2^(n+1) - 2 = 14 | 64 | 172 / 130 / 144 / 176 |
| `f3_interleaved.eqn`, the same F | a1, b1, a2, b2, a3, b3 | 6 | 2n = 6 | 64 | 76 / 58 / 64 / 80 |
| `adder4.eqn`, 4-bit ripple adder | c, a, b in each bit | 32 | 8 per bit | 512 | 388 / 292 / 324 / 392 |
| `shared_xor.eqn`, f = a·(c ⊕ d), g = b + (c ⊕ d) | a, b, c, d | 5 (8 unshared) | 5 | 16 | 64 / 49 / 54 / 68 |
| `sym7.eqn`, 1 when 2 to 4 of 7 inputs are 1 | adder signals, x1 to x7 | 37 | 4 full adders of 8, and 5 | 128 | 448 / 337 / 374 / 452 |
| `sym7.eqn --collapse` | x1 to x7 | 21 | 1, 2, 3, 4, 5, 4, 2 by level | 128 | 256 / 193 / 214 / 260 |
| `cmp4.eqn`, 4-bit comparator | a3 to a0, then b3 to b0 | 119 (127 unshared) | 3, 6, 12, 24, 44, 20, 8, 2 by level | 256 | 1432 / 1075 / 1194 / 1436 |
| `cmp4.eqn` | a3, b3, a2, b2, a1, b1, a0, b0 | 32 (34 unshared) | 9 per bit above bit 0, and 5 | 256 | 388 / 292 / 324 / 392 |
| `sift_passes.eqn` | x0 to x4 | 13 | 9 and 4 | 32 | 160 / 121 / 134 / 164 |
| `sift_passes.eqn` | x4, x1, x0, x3, x2 | 6 (8 unshared) | 5, and 1 | 32 | 76 / 58 / 64 / 80 |

The transistor counts include one tie-high and one tie-low cell. In the comparator, the b3 level
holds 44 nodes because [B < 1] is [B = 0] and [B > 14] is [B = 15], and in the good order gt, eq
and lt share b0 and !b0. Each netlist of the new cases is also simulated with the order that
sifting finds.

The same test maps every case with `--simplify` onto `cmos`, `ptl`, `tg` and `kit`, holds the counts
below and simulates every input vector of each mapping. The case `simplify.eqn` (f = !a, g = b,
h = a·b) holds one node of each kind. The high child of h is the node b, which is g's root, so the
shared diagram holds one wire where separate diagrams held two.

| Case | Nodes | MUX2 cells | Inverters | Tie cells | Wires |
|---|---|---|---|---|---|
| `and2.eqn` | 2 | 1 | 0 | 1 | 1 |
| `f3_interleaved.eqn` | 6 | 5 | 0 | 2 | 1 |
| `adder4.eqn` | 32 | 24 | 4 | 2 | 4 |
| `simplify.eqn` | 3 | 1 | 1 | 1 | 1 |

## Benchmark

`python -m urmux.bdd.benchmark` builds two larger diagrams and checks them on 200 fixed random
vectors against the intended function. At commit 9138f45, `taskset -c 6 .venv/bin/python -m
urmux.bdd.benchmark` (Python 3.12.1, one core, with a load average of about 6 on the machine's
eight cores) printed:

| Function | Inputs | Groups | Nodes shared | Time (s) | Peak traced memory (MiB) |
|---|---|---|---|---|---|
| 32-bit ripple adder, carries as variables | 65 | 32 | 256 | 0.037 | 0.2 |
| exactly 8 of 16 inputs true | 16 | 1 | 80 | 10.977 | 22.3 |

The peak resident size of the whole process was 76.0 MiB. The symmetric function's time goes
mostly into reading its 0.34 MB equation, which counts the ones input by input, and it varies with
the load. The code before the shared diagram (commit a4fb7ea) took 6.4 to 8.9 s for the same
function in runs beside it, where an earlier run on this machine had taken 3.7 s. The bits of the adder read different
carries, so the shared diagram has the 256 nodes of 32 diagrams of 8.
