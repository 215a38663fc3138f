# Chain timing

The Liberty tables of every cell are taken with an ideal straight ramp on the input, and signoff's
arcs check holds them to exactly that. A and B of `urmux_mux2ptl_1` are not gate inputs, so a cell
that drives them sees the keeper fight and the pass device, and the arc of a real driver can differ
from the table. The own bench `chain` times short chains of real cells in ngspice and in OpenSTA
and prints the difference.

## Bench

`benches/chain.sp` drives four chains. Each starts at an `urmux_inv_1` whose input is a straight
ramp of 100 ps from 20% to 80% of VDD, which is 166.7 ps from rail to rail. OpenSTA is given the
same edge as an input transition of 0.1 ns, since every Liberty file of the library measures slews
from 20% to 80%. B and S of every MUX2 are tied low, so each passes A to Y. The last output carries
10 fF, and there are no wires on either side.

| Chain | Cells after the driving inverter | Load |
|---|---|---|
| `ptl2` | two `urmux_mux2ptl_1`, A to Y | 10 fF |
| `ptl4` | four `urmux_mux2ptl_1`, A to Y | 10 fF |
| `cmos2` | two `urmux_mux2_1`, A to Y | 10 fF |
| `tg2` | two `urmux_mux2tg_1`, A to Y | 10 fF |

The chain input rises at 1 ns and falls at 21 ns. The edge is named after the nets that follow
the inverter, so "fall" is the edge on which the input rises and every MUX2 net falls. Arc 1 is the
inverter, arc 2 the first MUX2 and so on, each from its input to its output at 50% of VDD. The
deck prints every arc and each whole path (chain input to last output) as `CHAIN_EDGE_arcK_ps`
and `CHAIN_EDGE_path_ps`, in ps. A measure that fails prints an empty value.

## Comparison with OpenSTA

The bench's post script, `python -m urmux.chain`, reads the deck's output, writes the four chains
as one Verilog netlist and times them with OpenSTA (`report_checks` from each chain input, rising
and falling, to its output). It takes the corner's Liberty from the `lib` entry of that corner in
`signoff/urmux.toml` and refuses a file whose nominal voltage, or temperature, differs from the
corner's. The corner `sf_cold` (slow NMOS, fast PMOS, 1.08 V, -40 C) has no Liberty of its own,
so there the script times the chains with both slow files, takes each arc from the file that gives
it the longer delay, and adds those arcs up for the path.

It prints a table of every arc and path, SPICE beside STA, and two figures.

| Figure | Definition | Row | Limit, every corner |
|---|---|---|---|
| `chain_path_error` | least (STA - SPICE) / SPICE over the eight paths (four chains, two edges), in % | `chain_path_error` | at least -5% |
| `chain_arc_error` | greatest \|STA - SPICE\| / SPICE over the 28 arcs, in % | `chain_arc_error` | at most 15% |

A missing Liberty file, a measure that the deck did not print or printed garbled, an OpenSTA run
that fails, and a report that lacks a pin of the chain or has a pin moving the wrong way all end the
script with an error, so the rows fail.

`tests/test_chain.py` holds the script to figures of -5.01% and 15.01% just past the limits, picks
the least path and the greatest arc from unequal values in both orders, fails on a missing Liberty,
a missing measure and a cut STA report, and checks the arc-by-arc pick of the slower file in both
orders. It also runs the deck at tt with its waveforms written out and reads every arc of `ptl2`,
on both edges, again from the crossings in Python. The two readings agree within 0.01 ps.

## Results

`signoff run -j 2 signoff/urmux.toml` at commit d7d4689 gave the figures below, with the cell
sized for the chain (see the next section) and its Liberty files refreshed at that commit. The
first two columns are the same bench at commit 1d30fa1, on the cell as drawn before the chain
issue and the Liberty files of that commit.

| Corner | VDD (V) | T (C) | Liberty | `chain_path_error` at 1d30fa1 (%) | `chain_arc_error` at 1d30fa1 (%) | `chain_path_error` at d7d4689 (%) | `chain_arc_error` at d7d4689 (%) |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | 25 | `urmux_typ_1p20V_25C` | -6.536 | 72.689 | -6.164, missed | 78.555, missed |
| ss | 1.08 | 125 | `urmux_slow_1p08V_125C` | -5.143 | 76.374 | -4.604, met | 82.974, missed |
| ss_cold | 1.08 | -40 | `urmux_slow_1p08V_m40C` | -3.090 | 59.492 | -3.083, met | 62.950, missed |
| sf_cold | 1.08 | -40 | the slower of the two slow files, arc by arc | +24.838 | 85.913 | +24.895, met | 88.405, missed |

The path row now holds at ss, ss_cold and sf_cold and misses at tt only. The arc row misses at
every corner. Both rows stay open in `signoff/pending`. At ss_cold and sf_cold the least path is
that of the static CMOS chain (`cmos2`, falling at ss_cold and rising at sf_cold), so the path
figure there does not move with the pass-transistor cell.

### The transmission-gate chain

The chain `tg2` was added with `urmux_mux2tg_1`. `signoff sim signoff/urmux.toml chain --corner
CORNER` on the tree of commit 4da46b7 gave these errors for it, (STA - SPICE) / SPICE in %. The
arc columns give the inverter into A and the two MUX2 arcs, falling then rising.

| Corner | Inverter fall, rise | First MUX2 fall, rise | Second MUX2 into 10 fF fall, rise | Path fall, rise |
|---|---|---|---|---|
| tt | +4.57, -0.25 | +3.84, +2.15 | -8.24, -7.62 | -1.11, -2.44 |
| ss | +10.34, +6.46 | +4.60, +1.10 | -7.62, -7.84 | +0.21, -1.80 |
| ss_cold | +10.76, +8.31 | +4.06, -1.14 | -7.42, -9.28 | +0.33, -2.88 |
| sf_cold, slower slow file per arc | +16.55, +37.79 | +32.76, +31.02 | +17.39, +22.15 | +22.55, +28.57 |

On its own the transmission-gate chain is within both limits at tt, ss and ss_cold, with no arc
over 10.8% in size, although A of `urmux_mux2tg_1` is a diffusion input like A of the
pass-transistor cell. Its transmission gate passes the full swing, so the charge that A takes
flows while A moves and not after. At sf_cold both slow files are pessimistic on every arc, as they
are for the other chains. The rows' figures at tt, ss and ss_cold are those of the pass-transistor
chains and did not change with it. At sf_cold the least path is now the rising `tg2` path, so
`chain_path_error` there went from +24.895% to +22.555%, still above its limit of -5%.

The falling inverter arc into A of `urmux_mux2ptl_1` is the largest error at tt, ss and ss_cold.
Its Liberty fall capacitance (14.7 fF at tt, 14.9 fF at ss, 14.2 fF at ss_cold) is charge over
swing, most of which flows after A has passed 50%. The last MUX2 into 10 fF is 12% fast on the
falling edge at every corner but sf_cold, while the middle MUX2 arcs of `ptl4` agree within 1% on
that edge. On the rising edge STA is fast on every arc of the pass-transistor chain, by 13.4% (tt)
and 7.1% (ss) on the inverter's rise into A and by 3.7% to 5.2% on each MUX2, which is what the
path row sees at tt. At sf_cold both slow files are slower than the transistors on every arc, by
6% to 89%, and by 22% to 34% even on the MUX2 arcs of the static CMOS chain, so the arc row cannot
hold there by any change to the pass-transistor cell.

At commit 1d30fa1, the issue that asked for the bench gave a first comparison at ss_cold on the
falling `ptl2` chain. The same chain in this bench at that commit is set beside it below. The MUX2
arcs agree within 3 ps, and the inverter arc is 18 ps (SPICE) and 20 ps (STA) slower here. The
issue's figures fit an input ramp of 100 ps from rail to rail (60 ps from 20% to 80%). A scratch
run of that edge into the same cells at ss_cold gave 48.8 ps and 547.7 ps in ngspice, and OpenSTA
with an input transition of 0.06 ns gave 86.5, 595.0 and 606.4 ps, the issue's values. The bench
keeps 100 ps from 20% to 80%, the slew that the Liberty index means.

| ss_cold, 1.08 V, -40 C, A falling | Issue SPICE (ps) | Issue STA (ps) | Issue error | Bench SPICE (ps) | Bench STA (ps) | Bench error |
|---|---|---|---|---|---|---|
| inverter into A | 48.8 | 86.5 | +77% | 66.8 | 106.6 | +59.5% |
| first MUX2, driven by the inverter | 547.7 | 595.0 | +8.6% | 550.5 | 596.3 | +8.3% |
| second MUX2, driven by the first, into 10 fF | 702.2 | 606.4 | -13.6% | 702.2 | 606.4 | -13.6% |
| whole path | 1298.7 | 1288.0 | -0.8% | 1319.6 | 1309.2 | -0.8% |

## Sizing of the pass-transistor MUX2 for the chain

Three errors were traced to the cell. The inverter's falling arc into A is slow in STA because
A's fall capacitance counts charge that flows late. The rising arcs into A are fast in STA because
X follows A through MA until X is about a threshold below VDD, so during the lower half of the edge
the driver charges X in full, while the charge over swing counts only X's swing up to that level.
Each MUX2 rising arc is fast in STA because its delay grows faster with load at light loads than
the straight line that OpenSTA draws between the table's 1 fF and 23.4 fF points. I2 is driven by
the slow fall of XB there. For the cell of commit 0e91e8b, an ideal ramp of 44 ps into the MUX2
with a 5.68 fF load gave 177.8 ps in ngspice at tt against 167.8 ps from the table, nearly all of
the 10.7 ps that the chain shows on that arc.

### A's fall charge

The charge that an ideal falling ramp on A delivers was split by the device terminal that takes
it, in a scratch deck at tt (ramp of 0.0966 ns, Y into 1 fF) on the extracted netlist. The values
are charge over VDD.

| Part of A's fall charge | Commit 0e91e8b (fF) | Commit d7d4689 (fF) |
|---|---|---|
| A side of MA (its channel and source, A's wiring) | 2.82 | 2.82 |
| Wiring of X | 1.92 | 1.90 |
| Gates of I1 | 2.84 | 2.84 |
| Drain of MB | 0.93 | 0.93 |
| Keeper current through MA | 5.26 | 6.22 |
| Total, the Liberty fall capacitance | 13.77 | 14.71 |

At tt the inverter's table gives 2.67 ps per fF at 0.1 ns, and the inverter arc into A is 43 ps in
ngspice. The arc row's 15% then allows a Liberty fall capacitance of about 4.6 fF, and the first
two rows of the table, which no keeper or I1 size removes at the pass width that the restore
margin needs, already reach that. The smallest X that was simulated (pass devices 0.60 um, I1
NMOS 0.80 um, keeper 0.15/3.0 um) still left the inverter arc 42.6% slow in STA at tt, with a
restore margin of 32 mV and a restore time of 9.9 ns at ss and -40 C in the scratch deck of the
last section. The arc row cannot hold with
this circuit while the Liberty capacitance is charge over swing, so no attempt below aims at it.

### Attempts

Each attempt below was drawn by the generator of commit 0e91e8b with the parameters changed,
extracted with `signoff extract`, characterised at tt, ss and ss_cold by the characteriser of that
commit, and run in a scratch copy of the repository through `signoff sim signoff/urmux.toml chain
--corner CORNER` at the four corners, `signoff sim signoff/urmux.toml ptl_swing --corner ss_cold`
(nominal, and with its 30 samples where a figure is given) and the restorer bench. Every attempt
keeps ten sites (22.176 um2), the pass devices and I1 at 1.45/0.13 um and 0.15/0.26 um. Path and
arc figures are for tt / ss / ss_cold / sf_cold. The last row is the cell at d7d4689, whose figures
`signoff run -j 2 signoff/urmux.toml` reproduced exactly.

| Attempt | I2 N/P (um) | Keeper W/L (um) | `chain_path_error` (%) | `chain_arc_error` (%) | A fall capacitance at tt (fF) | X restore, ss -40 C (ns) | Worst of 30 samples (ns) | Restore margin (mV) | Fight margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| cell of 0e91e8b | 0.80/1.20 | 0.30/0.30 | -6.58 / -5.16 / -3.08 / +24.90 | 72.7 / 76.4 / 59.6 / 85.9 | 13.77 | 1.976 | 2.715 | 58 | 364 |
| longer keeper | 0.80/1.20 | 0.30/0.45 | -6.74 / -5.34 / -3.08 / +24.90 | 65.9 / 68.5 / 54.5 / 84.7 | 12.69 | 2.129 | not run | 58 | 378 |
| stronger I2 | 1.07/1.60 | 0.30/0.30 | -6.30 / -4.75 / -3.08 / +24.90 | 74.3 / 78.0 / 60.3 / 87.8 | 14.02 | 2.077 | not run | 60 | 364 |
| widest one-finger I2 | 1.45/1.74 | 0.30/0.30 | -5.80 / -4.23 / -3.08 / +24.90 | 75.7 / 79.5 / 61.0 / 88.5 | 14.25 | 2.166 | 3.049, missed | 62 | 364 |
| stronger I2, short keeper | 1.07/1.60 | 0.30/0.20 | -6.26 / -4.69 / -3.08 / +24.90 | 84.0 / 89.1 / 66.1 / 89.3 | 15.57 | 1.992 | not run | 60 | 344 |
| | 1.20/1.74 | 0.30/0.20 | -6.09 / -4.50 / -3.08 / +24.90 | 84.9 / 90.0 / 66.4 / 89.8 | 15.72 | 2.034 | not run | 61 | 344 |
| | 1.45/1.74 | 0.30/0.20 | -5.81 / -4.21 / -3.08 / +24.90 | 85.9 / 91.1 / 66.9 / 90.0 | 15.88 | 2.083 | 2.978 | 62 | 344 |
| | 1.45/1.74 | 0.30/0.25 | -5.81 / -4.23 / -3.08 / +24.90 | 79.8 / 84.3 / 63.5 / 89.0 | 14.90 | 2.118 | 3.002, missed | 62 | 356 |
| cell of d7d4689 | 1.20/1.60 | 0.30/0.25 | -6.16 / -4.60 / -3.08 / +24.90 | 78.6 / 83.0 / 63.0 / 88.4 | 14.71 | 2.052 | 2.576 | 60 | 356 |

A stronger output stage moves the rising MUX2 arcs closer to the table, because Y then follows
XB sooner, and the MUX2 driving the next A wins the keeper fight sooner on the falling edge. It
also loads XB, which I1's NMOS pulls down slowly at ss and -40 C, so the restore time grows, and
most in the slowest mismatch sample (sample 5 in every run). A shorter keeper restores X sooner
and gives some of that back, but its current through MA raises A's fall capacitance and the arc
figure. A longer keeper lowers the arc figure and lengthens the restore time. In screens on the
edited netlist (last section), pass devices of 1.0 um left the restore margin at 46 mV, and a
smaller I1 with a longer PMOS (NMOS 1.0 um, PMOS 0.15/0.38 um) kept a 59 mV margin but took
2.26 ns to restore and raised A's fall capacitance to 14.4 fF. The change kept at
d7d4689 (I2 1.20/1.60 um, keeper 0.30/0.25 um) moved the path figure by +0.42 (tt) and +0.56
(ss) points, so the path row now holds at ss, moved the arc figure by +5.9 (tt), +6.6 (ss), +3.4
(ss_cold) and +2.6 (sf_cold) points, and shortened the worst mismatch sample from 2.715 ns to
2.576 ns.

### What the path row at tt would need

The same flow on the extracted netlist of commit 0e91e8b with only the device sizes edited (not
drawn, no new wiring) estimates the cells below. The restore time here is the nominal time of a
scratch deck with an inverter-driven A at ss and -40 C, which reads 1.93 ns for the cell of
0e91e8b where the swing bench reads 1.98 ns.

| Estimate | I1 N (um) | I1 P (um) | I2 N/P (um) | Keeper W/L (um) | `chain_path_error` (%) | `chain_arc_error` (%) | Restore time (ns) | Restore margin (mV) |
|---|---|---|---|---|---|---|---|---|
| two-finger I2 | 1.45 | 0.15/0.26 | 2.90/3.48 | 0.30/0.20 | -3.98 / -3.01 / -3.08 / +24.90 | 98.5 / 104.4 / 72.9 / 94.5 | 2.546 | 69 |
| two-finger I1 NMOS and I2 | 2.90 | 0.20/0.26 | 2.90/3.48 | 0.30/0.20 | -4.37 / -3.01 / -3.08 / +24.90 | 116.8 / 119.8 / 90.5 / 109.2 | 2.055 | 62 |
| the same, 1.0 fF more on XB and 0.5 fF on X | 2.90 | 0.20/0.26 | 2.90/3.48 | 0.30/0.20 | -4.27 / -3.01 / -3.08 / +24.90 | 122.8 / 125.9 / 94.8 / 115.1 | 2.159 | 62 |
| widest one-finger I2, strong keeper | 1.45 | 0.15/0.26 | 1.45/1.74 | 0.45/0.13 | -5.34 / -3.77 / -3.08 / +24.90 | 143.6 / 155.0 / 103.4 / 142.7 | 1.940 | 62 |

A two-finger I2 alone holds the path row at tt but restores X far too late at ss and -40 C. With
I1's NMOS in two fingers as well, the restore time is back near that of the present cell, and the
path row holds at every corner by an estimated 0.6 points at tt. The cost is a restorer strip of
four gate columns in place of two, about 13 sites (28.8 um2, 30% larger), A's fall capacitance of
about 21 fF, a falling A to Y delay about 45% longer, and an arc figure that grows further. The
layout was not drawn, so neither its wiring nor its mismatch samples were measured.

### Every arc

The tables give every arc of the run at commit d7d4689. Errors are (STA - SPICE) / SPICE.

#### tt, 1.20 V, 25 C

| Chain | Arc | Cell | Fall SPICE (ps) | Fall STA (ps) | Fall error (%) | Rise SPICE (ps) | Rise STA (ps) | Rise error (%) |
|---|---|---|---|---|---|---|---|---|
| ptl2 | 1 | `urmux_inv_1` | 43.2 | 77.2 | +78.56 | 64.8 | 56.2 | -13.35 |
| ptl2 | 2 | `urmux_mux2ptl_1` | 406.6 | 434.4 | +6.83 | 181.9 | 172.5 | -5.21 |
| ptl2 | 3 | `urmux_mux2ptl_1` | 491.8 | 434.8 | -11.59 | 193.6 | 184.6 | -4.66 |
| ptl2 | path | whole path | 941.6 | 946.3 | +0.50 | 440.3 | 413.2 | -6.16 |
| ptl4 | 1 | `urmux_inv_1` | 43.2 | 77.2 | +78.56 | 64.8 | 56.2 | -13.35 |
| ptl4 | 2 | `urmux_mux2ptl_1` | 406.6 | 434.4 | +6.83 | 181.9 | 172.5 | -5.21 |
| ptl4 | 3 | `urmux_mux2ptl_1` | 451.9 | 453.3 | +0.30 | 181.9 | 172.8 | -5.02 |
| ptl4 | 4 | `urmux_mux2ptl_1` | 451.9 | 453.3 | +0.31 | 181.9 | 172.8 | -5.02 |
| ptl4 | 5 | `urmux_mux2ptl_1` | 491.7 | 434.8 | -11.58 | 193.5 | 184.6 | -4.64 |
| ptl4 | path | whole path | 1845.4 | 1852.9 | +0.41 | 804.1 | 758.8 | -5.64 |
| cmos2 | 1 | `urmux_inv_1` | 47.0 | 45.1 | -4.03 | 48.7 | 47.5 | -2.51 |
| cmos2 | 2 | `urmux_mux2_1` | 101.6 | 100.0 | -1.58 | 83.1 | 83.8 | +0.82 |
| cmos2 | 3 | `urmux_mux2_1` | 126.0 | 119.2 | -5.40 | 111.0 | 106.8 | -3.76 |
| cmos2 | path | whole path | 274.6 | 264.3 | -3.75 | 242.8 | 238.1 | -1.94 |

#### ss, 1.08 V, 125 C

| Chain | Arc | Cell | Fall SPICE (ps) | Fall STA (ps) | Fall error (%) | Rise SPICE (ps) | Rise STA (ps) | Rise error (%) |
|---|---|---|---|---|---|---|---|---|
| ptl2 | 1 | `urmux_inv_1` | 58.6 | 107.2 | +82.97 | 83.0 | 77.1 | -7.12 |
| ptl2 | 2 | `urmux_mux2ptl_1` | 697.8 | 750.6 | +7.56 | 339.4 | 322.5 | -4.97 |
| ptl2 | 3 | `urmux_mux2ptl_1` | 862.3 | 759.9 | -11.88 | 359.0 | 345.8 | -3.68 |
| ptl2 | path | whole path | 1618.8 | 1617.8 | -0.06 | 781.4 | 745.4 | -4.60 |
| ptl4 | 1 | `urmux_inv_1` | 58.6 | 107.2 | +82.97 | 83.0 | 77.1 | -7.12 |
| ptl4 | 2 | `urmux_mux2ptl_1` | 697.8 | 750.6 | +7.56 | 339.4 | 322.5 | -4.97 |
| ptl4 | 3 | `urmux_mux2ptl_1` | 793.6 | 792.9 | -0.09 | 339.1 | 325.7 | -3.95 |
| ptl4 | 4 | `urmux_mux2ptl_1` | 793.5 | 792.9 | -0.07 | 339.0 | 325.7 | -3.94 |
| ptl4 | 5 | `urmux_mux2ptl_1` | 862.5 | 760.0 | -11.89 | 358.9 | 345.8 | -3.66 |
| ptl4 | path | whole path | 3206.0 | 3203.6 | -0.08 | 1459.4 | 1396.8 | -4.29 |
| cmos2 | 1 | `urmux_inv_1` | 62.5 | 61.4 | -1.75 | 65.2 | 65.1 | -0.19 |
| cmos2 | 2 | `urmux_mux2_1` | 157.3 | 156.1 | -0.74 | 129.7 | 131.5 | +1.37 |
| cmos2 | 3 | `urmux_mux2_1` | 201.6 | 191.2 | -5.18 | 179.0 | 171.9 | -3.96 |
| cmos2 | path | whole path | 421.5 | 408.8 | -3.01 | 373.9 | 368.5 | -1.45 |

#### ss_cold, 1.08 V, -40 C

| Chain | Arc | Cell | Fall SPICE (ps) | Fall STA (ps) | Fall error (%) | Rise SPICE (ps) | Rise STA (ps) | Rise error (%) |
|---|---|---|---|---|---|---|---|---|
| ptl2 | 1 | `urmux_inv_1` | 66.9 | 109.0 | +62.95 | 86.3 | 82.0 | -4.90 |
| ptl2 | 2 | `urmux_mux2ptl_1` | 580.3 | 615.1 | +6.00 | 1719.7 | 1670.4 | -2.87 |
| ptl2 | 3 | `urmux_mux2ptl_1` | 706.0 | 622.2 | -11.86 | 1716.8 | 1697.8 | -1.10 |
| ptl2 | path | whole path | 1353.2 | 1346.3 | -0.50 | 3522.8 | 3450.3 | -2.06 |
| ptl4 | 1 | `urmux_inv_1` | 66.9 | 109.0 | +62.95 | 86.3 | 82.0 | -4.90 |
| ptl4 | 2 | `urmux_mux2ptl_1` | 580.3 | 615.1 | +6.00 | 1719.7 | 1670.4 | -2.87 |
| ptl4 | 3 | `urmux_mux2ptl_1` | 648.0 | 644.5 | -0.53 | 1681.6 | 1662.8 | -1.11 |
| ptl4 | 4 | `urmux_mux2ptl_1` | 647.9 | 644.6 | -0.52 | 1681.6 | 1662.8 | -1.11 |
| ptl4 | 5 | `urmux_mux2ptl_1` | 706.0 | 622.3 | -11.86 | 1716.8 | 1697.8 | -1.10 |
| ptl4 | path | whole path | 2649.1 | 2635.5 | -0.51 | 6885.9 | 6775.9 | -1.60 |
| cmos2 | 1 | `urmux_inv_1` | 70.4 | 69.6 | -1.23 | 72.2 | 72.4 | +0.33 |
| cmos2 | 2 | `urmux_mux2_1` | 160.5 | 158.9 | -1.05 | 128.0 | 131.4 | +2.62 |
| cmos2 | 3 | `urmux_mux2_1` | 203.8 | 192.9 | -5.32 | 176.2 | 170.8 | -3.05 |
| cmos2 | path | whole path | 434.8 | 421.4 | -3.08 | 376.4 | 374.6 | -0.48 |

#### sf_cold, 1.08 V, -40 C, slower slow file per arc

| Chain | Arc | Cell | Fall SPICE (ps) | Fall STA (ps) | Fall error (%) | Rise SPICE (ps) | Rise STA (ps) | Rise error (%) |
|---|---|---|---|---|---|---|---|---|
| ptl2 | 1 | `urmux_inv_1` | 61.6 | 109.0 | +77.07 | 68.7 | 82.0 | +19.45 |
| ptl2 | 2 | `urmux_mux2ptl_1` | 463.9 | 750.6 | +61.81 | 899.4 | 1670.4 | +85.72 |
| ptl2 | 3 | `urmux_mux2ptl_1` | 565.3 | 759.9 | +34.44 | 910.0 | 1697.8 | +86.57 |
| ptl2 | path | whole path | 1090.7 | 1619.6 | +48.48 | 1878.1 | 3450.3 | +83.71 |
| ptl4 | 1 | `urmux_inv_1` | 61.6 | 109.0 | +77.07 | 68.7 | 82.0 | +19.45 |
| ptl4 | 2 | `urmux_mux2ptl_1` | 463.9 | 750.6 | +61.81 | 899.4 | 1670.4 | +85.72 |
| ptl4 | 3 | `urmux_mux2ptl_1` | 515.7 | 792.9 | +53.75 | 882.6 | 1662.8 | +88.40 |
| ptl4 | 4 | `urmux_mux2ptl_1` | 515.7 | 792.9 | +53.77 | 882.6 | 1662.8 | +88.40 |
| ptl4 | 5 | `urmux_mux2ptl_1` | 565.2 | 760.0 | +34.46 | 910.0 | 1697.8 | +86.58 |
| ptl4 | path | whole path | 2122.0 | 3205.4 | +51.05 | 3643.3 | 6775.9 | +85.98 |
| cmos2 | 1 | `urmux_inv_1` | 65.4 | 69.6 | +6.39 | 54.8 | 72.4 | +32.06 |
| cmos2 | 2 | `urmux_mux2_1` | 118.6 | 158.9 | +33.97 | 107.3 | 131.5 | +22.54 |
| cmos2 | 3 | `urmux_mux2_1` | 152.0 | 192.9 | +26.94 | 138.8 | 171.9 | +23.88 |
| cmos2 | path | whole path | 335.9 | 421.4 | +25.42 | 300.9 | 375.8 | +24.89 |
