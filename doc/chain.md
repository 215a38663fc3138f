# Chain timing

The Liberty tables of every cell are taken with an ideal straight ramp on the input, and signoff's
arcs check holds them to exactly that. A and B of `urmux_mux2ptl_1` are not gate inputs, so a cell
that drives them sees the keeper fight and the pass device, and the arc of a real driver can differ
from the table. The own bench `chain` times short chains of real cells in ngspice and in OpenSTA
and prints the difference.

## Bench

`benches/chain.sp` drives three chains. Each starts at an `urmux_inv_1` whose input is a straight
ramp of 100 ps from 20% to 80% of VDD, which is 166.7 ps from rail to rail. OpenSTA is given the
same edge as an input transition of 0.1 ns, since every Liberty file of the library measures slews
from 20% to 80%. B and S of every MUX2 are tied low, so each passes A to Y. The last output carries
10 fF, and there are no wires on either side.

| Chain | Cells after the driving inverter | Load |
|---|---|---|
| `ptl2` | two `urmux_mux2ptl_1`, A to Y | 10 fF |
| `ptl4` | four `urmux_mux2ptl_1`, A to Y | 10 fF |
| `cmos2` | two `urmux_mux2_1`, A to Y | 10 fF |

The chain input rises at 1 ns and falls at 21 ns. The edge is named after the nets that follow
the inverter, so "fall" is the edge on which the input rises and every MUX2 net falls. Arc 1 is the
inverter, arc 2 the first MUX2 and so on, each from its input to its output at 50% of VDD. The
deck prints every arc and each whole path (chain input to last output) as `CHAIN_EDGE_arcK_ps`
and `CHAIN_EDGE_path_ps`, in ps. A measure that fails prints an empty value.

## Comparison with OpenSTA

The bench's post script, `python -m urmux.chain`, reads the deck's output, writes the three chains
as one Verilog netlist and times them with OpenSTA (`report_checks` from each chain input, rising
and falling, to its output). It takes the corner's Liberty from the `lib` entry of that corner in
`signoff/urmux.toml` and refuses a file whose nominal voltage, or temperature, differs from the
corner's. The corner `sf_cold` (slow NMOS, fast PMOS, 1.08 V, -40 C) has no Liberty of its own,
so there the script times the chains with both slow files, takes each arc from the file that gives
it the longer delay, and adds those arcs up for the path.

It prints a table of every arc and path, SPICE beside STA, and two figures.

| Figure | Definition | Row | Limit, every corner |
|---|---|---|---|
| `chain_path_error` | least (STA - SPICE) / SPICE over the six paths (three chains, two edges), in % | `chain_path_error` | at least -5% |
| `chain_arc_error` | greatest \|STA - SPICE\| / SPICE over the 22 arcs, in % | `chain_arc_error` | at most 15% |

A missing Liberty file, a measure that the deck did not print or printed garbled, an OpenSTA run
that fails, and a report that lacks a pin of the chain or has a pin moving the wrong way all end the
script with an error, so the rows fail.

`tests/test_chain.py` holds the script to figures of -5.01% and 15.01% just past the limits, picks
the least path and the greatest arc from unequal values in both orders, fails on a missing Liberty,
a missing measure and a cut STA report, and checks the arc-by-arc pick of the slower file in both
orders. It also runs the deck at tt with its waveforms written out and reads every arc of `ptl2`,
on both edges, again from the crossings in Python. The two readings agree within 0.01 ps.

## Results

`signoff sim signoff/urmux.toml chain --corner CORNER` at commit 1d30fa1, with the committed
Liberty files of that commit (the cell as drawn before the chain issue), gave these figures.

| Corner | VDD (V) | T (C) | Liberty | `chain_path_error` (%) | `chain_arc_error` (%) |
|---|---|---|---|---|---|
| tt | 1.20 | 25 | `urmux_typ_1p20V_25C` | -6.536, missed | 72.689, missed |
| ss | 1.08 | 125 | `urmux_slow_1p08V_125C` | -5.143, missed | 76.374, missed |
| ss_cold | 1.08 | -40 | `urmux_slow_1p08V_m40C` | -3.090, met | 59.492, missed |
| sf_cold | 1.08 | -40 | the slower of the two slow files, arc by arc | +24.838, met | 85.913, missed |

Both rows stay open in `signoff/pending`.

The issue that asked for the bench gave a first comparison at ss_cold on the falling `ptl2` chain.
The same chain in this bench is set beside it below. The MUX2 arcs agree within 3 ps, and the
inverter arc is 18 ps (SPICE) and 20 ps (STA) slower here. The issue's figures fit an input ramp
of 100 ps from rail to rail (60 ps from 20% to 80%). A scratch run of that edge into the same
cells at ss_cold gave 48.8 ps and 547.7 ps in ngspice, and OpenSTA with an input transition of
0.06 ns gave 86.5, 595.0 and 606.4 ps, the issue's values. The bench keeps 100 ps from 20% to 80%,
the slew that the Liberty index means.

| ss_cold, 1.08 V, -40 C, A falling | Issue SPICE (ps) | Issue STA (ps) | Issue error | Bench SPICE (ps) | Bench STA (ps) | Bench error |
|---|---|---|---|---|---|---|
| inverter into A | 48.8 | 86.5 | +77% | 66.8 | 106.6 | +59.5% |
| first MUX2, driven by the inverter | 547.7 | 595.0 | +8.6% | 550.5 | 596.3 | +8.3% |
| second MUX2, driven by the first, into 10 fF | 702.2 | 606.4 | -13.6% | 702.2 | 606.4 | -13.6% |
| whole path | 1298.7 | 1288.0 | -0.8% | 1319.6 | 1309.2 | -0.8% |

The falling inverter arc into A of `urmux_mux2ptl_1` is the largest error at tt, ss and ss_cold.
Its Liberty fall capacitance (13.7 fF at tt, 13.8 fF at ss, 13.4 fF at ss_cold) is charge over
swing, most of which flows after A has passed 50%. The last MUX2 into 10 fF is 14% fast on the
falling edge at every corner but sf_cold, while the middle MUX2 arcs of `ptl4` agree within 1% on that edge.
The path row fails at tt and ss on the rising edge, which the issue did not cover. There STA is
fast on every arc of the pass-transistor chain, by 13.0% (tt) and 6.9% (ss) on the inverter's rise
into A and by 4% to 6% on each MUX2. At sf_cold both slow files are slower than the transistors
on every arc, by 6% to 86%, and by 22% to 34% even on the MUX2 arcs of the static CMOS chain. The
path row holds there with +24.8%, but the arc row measures that pessimism too.

The tables give every arc. Errors are (STA - SPICE) / SPICE.

### tt, 1.20 V, 25 C

| Chain | Arc | Cell | Fall SPICE (ps) | Fall STA (ps) | Fall error (%) | Rise SPICE (ps) | Rise STA (ps) | Rise error (%) |
|---|---|---|---|---|---|---|---|---|
| ptl2 | 1 | `urmux_inv_1` | 43.1 | 74.5 | +72.69 | 64.6 | 56.2 | -13.05 |
| ptl2 | 2 | `urmux_mux2ptl_1` | 383.6 | 419.3 | +9.31 | 178.5 | 168.0 | -5.89 |
| ptl2 | 3 | `urmux_mux2ptl_1` | 488.5 | 420.8 | -13.86 | 192.4 | 182.9 | -4.95 |
| ptl2 | path | whole path | 915.2 | 914.6 | -0.07 | 435.4 | 407.0 | -6.54 |
| ptl4 | 1 | `urmux_inv_1` | 43.1 | 74.5 | +72.69 | 64.6 | 56.2 | -13.05 |
| ptl4 | 2 | `urmux_mux2ptl_1` | 383.6 | 419.3 | +9.31 | 178.5 | 168.0 | -5.89 |
| ptl4 | 3 | `urmux_mux2ptl_1` | 438.7 | 438.5 | -0.03 | 178.6 | 168.5 | -5.69 |
| ptl4 | 4 | `urmux_mux2ptl_1` | 438.8 | 438.5 | -0.05 | 178.5 | 168.5 | -5.64 |
| ptl4 | 5 | `urmux_mux2ptl_1` | 488.7 | 420.8 | -13.89 | 192.3 | 182.9 | -4.92 |
| ptl4 | path | whole path | 1792.9 | 1791.6 | -0.07 | 792.5 | 743.9 | -6.14 |
| cmos2 | 1 | `urmux_inv_1` | 47.1 | 45.2 | -4.07 | 48.8 | 47.6 | -2.55 |
| cmos2 | 2 | `urmux_mux2_1` | 101.8 | 100.2 | -1.60 | 83.3 | 84.0 | +0.79 |
| cmos2 | 3 | `urmux_mux2_1` | 126.2 | 119.4 | -5.41 | 111.2 | 107.0 | -3.79 |
| cmos2 | path | whole path | 275.1 | 264.8 | -3.77 | 243.3 | 238.5 | -1.97 |

### ss, 1.08 V, 125 C

| Chain | Arc | Cell | Fall SPICE (ps) | Fall STA (ps) | Fall error (%) | Rise SPICE (ps) | Rise STA (ps) | Rise error (%) |
|---|---|---|---|---|---|---|---|---|
| ptl2 | 1 | `urmux_inv_1` | 58.5 | 103.2 | +76.37 | 82.7 | 77.1 | -6.86 |
| ptl2 | 2 | `urmux_mux2ptl_1` | 660.3 | 726.0 | +9.95 | 332.7 | 313.4 | -5.81 |
| ptl2 | 3 | `urmux_mux2ptl_1` | 857.1 | 737.6 | -13.95 | 355.6 | 341.0 | -4.12 |
| ptl2 | path | whole path | 1576.0 | 1566.8 | -0.58 | 771.1 | 731.4 | -5.14 |
| ptl4 | 1 | `urmux_inv_1` | 58.5 | 103.2 | +76.37 | 82.7 | 77.1 | -6.86 |
| ptl4 | 2 | `urmux_mux2ptl_1` | 660.3 | 726.0 | +9.95 | 332.7 | 313.4 | -5.81 |
| ptl4 | 3 | `urmux_mux2ptl_1` | 772.1 | 768.6 | -0.45 | 332.3 | 316.6 | -4.72 |
| ptl4 | 4 | `urmux_mux2ptl_1` | 772.2 | 768.7 | -0.46 | 332.2 | 316.6 | -4.69 |
| ptl4 | 5 | `urmux_mux2ptl_1` | 857.6 | 737.6 | -13.99 | 355.5 | 341.0 | -4.09 |
| ptl4 | path | whole path | 3120.7 | 3104.1 | -0.53 | 1435.4 | 1364.6 | -4.93 |
| cmos2 | 1 | `urmux_inv_1` | 62.6 | 61.5 | -1.80 | 65.3 | 65.2 | -0.23 |
| cmos2 | 2 | `urmux_mux2_1` | 157.6 | 156.5 | -0.76 | 130.1 | 131.8 | +1.34 |
| cmos2 | 3 | `urmux_mux2_1` | 202.0 | 191.5 | -5.17 | 179.3 | 172.2 | -3.97 |
| cmos2 | path | whole path | 422.2 | 409.5 | -3.02 | 374.7 | 369.2 | -1.48 |

### ss_cold, 1.08 V, -40 C

| Chain | Arc | Cell | Fall SPICE (ps) | Fall STA (ps) | Fall error (%) | Rise SPICE (ps) | Rise STA (ps) | Rise error (%) |
|---|---|---|---|---|---|---|---|---|
| ptl2 | 1 | `urmux_inv_1` | 66.8 | 106.6 | +59.49 | 86.0 | 81.9 | -4.83 |
| ptl2 | 2 | `urmux_mux2ptl_1` | 550.5 | 596.3 | +8.31 | 1639.3 | 1581.2 | -3.54 |
| ptl2 | 3 | `urmux_mux2ptl_1` | 702.2 | 606.4 | -13.64 | 1638.1 | 1611.3 | -1.64 |
| ptl2 | path | whole path | 1319.6 | 1309.2 | -0.78 | 3363.4 | 3274.4 | -2.65 |
| ptl4 | 1 | `urmux_inv_1` | 66.8 | 106.6 | +59.49 | 86.0 | 81.9 | -4.83 |
| ptl4 | 2 | `urmux_mux2ptl_1` | 550.5 | 596.3 | +8.31 | 1639.3 | 1581.2 | -3.54 |
| ptl4 | 3 | `urmux_mux2ptl_1` | 633.8 | 628.4 | -0.85 | 1600.0 | 1571.2 | -1.80 |
| ptl4 | 4 | `urmux_mux2ptl_1` | 634.1 | 628.4 | -0.89 | 1600.0 | 1571.2 | -1.80 |
| ptl4 | 5 | `urmux_mux2ptl_1` | 702.6 | 606.5 | -13.68 | 1638.1 | 1611.3 | -1.63 |
| ptl4 | path | whole path | 2587.8 | 2566.1 | -0.84 | 6563.5 | 6416.8 | -2.23 |
| cmos2 | 1 | `urmux_inv_1` | 70.5 | 69.6 | -1.25 | 72.3 | 72.5 | +0.31 |
| cmos2 | 2 | `urmux_mux2_1` | 160.9 | 159.2 | -1.06 | 128.4 | 131.7 | +2.59 |
| cmos2 | 3 | `urmux_mux2_1` | 204.1 | 193.2 | -5.33 | 176.6 | 171.2 | -3.07 |
| cmos2 | path | whole path | 435.6 | 422.1 | -3.09 | 377.3 | 375.4 | -0.49 |

### sf_cold, 1.08 V, -40 C, slower slow file per arc

| Chain | Arc | Cell | Fall SPICE (ps) | Fall STA (ps) | Fall error (%) | Rise SPICE (ps) | Rise STA (ps) | Rise error (%) |
|---|---|---|---|---|---|---|---|---|
| ptl2 | 1 | `urmux_inv_1` | 61.5 | 106.6 | +73.36 | 68.5 | 81.9 | +19.60 |
| ptl2 | 2 | `urmux_mux2ptl_1` | 440.2 | 726.0 | +64.94 | 863.2 | 1581.2 | +83.18 |
| ptl2 | 3 | `urmux_mux2ptl_1` | 565.3 | 737.6 | +30.48 | 875.8 | 1611.3 | +83.98 |
| ptl2 | path | whole path | 1066.9 | 1570.2 | +47.17 | 1807.4 | 3274.4 | +81.16 |
| ptl4 | 1 | `urmux_inv_1` | 61.5 | 106.6 | +73.36 | 68.5 | 81.9 | +19.60 |
| ptl4 | 2 | `urmux_mux2ptl_1` | 440.2 | 726.0 | +64.94 | 863.2 | 1581.2 | +83.18 |
| ptl4 | 3 | `urmux_mux2ptl_1` | 506.2 | 768.6 | +51.84 | 845.2 | 1571.2 | +85.90 |
| ptl4 | 4 | `urmux_mux2ptl_1` | 506.3 | 768.7 | +51.81 | 845.1 | 1571.2 | +85.91 |
| ptl4 | 5 | `urmux_mux2ptl_1` | 565.4 | 737.6 | +30.47 | 875.7 | 1611.3 | +83.99 |
| ptl4 | path | whole path | 2079.6 | 3107.5 | +49.43 | 3497.7 | 6416.8 | +83.46 |
| cmos2 | 1 | `urmux_inv_1` | 65.5 | 69.6 | +6.36 | 54.9 | 72.5 | +31.98 |
| cmos2 | 2 | `urmux_mux2_1` | 118.8 | 159.2 | +33.97 | 107.6 | 131.8 | +22.50 |
| cmos2 | 3 | `urmux_mux2_1` | 152.2 | 193.2 | +26.95 | 139.0 | 172.2 | +23.83 |
| cmos2 | path | whole path | 336.5 | 422.1 | +25.42 | 301.6 | 376.5 | +24.84 |
