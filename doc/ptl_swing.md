# Swing of the pass-transistor MUX2

`benches/ptl_swing.sp` drives A, B and S of `urmux_mux2ptl_1` and of `urmux_mux2ptl_2` from
`urmux_inv_1` cells, each cell from drivers of its own, with the same stimulus. Y of
`urmux_mux2ptl_1` is loaded with 10 fF and Y of `urmux_mux2ptl_2` with 20 fF, so that each of its
two output fingers drives the load of the one finger of `urmux_mux2ptl_1` and Y moves at the same
rate. Every input toggles in turn, 12 ns a step, through 13 states that cover each data edge with
S low and high, each select edge with either input selected, and the unselected input toggling.
The bench prints five figures for each cell, with the suffix `_1` or `_2`.

| Figure | Meaning |
|---|---|
| `x_high_frac_N` | lowest settled level of X in the states where X is high, as a fraction of VDD |
| `x_low_frac_N` | highest settled level of X where X is low |
| `y_high_frac_N`, `y_low_frac_N` | the same for Y |
| `x_restore_ns_N` | the longer of the two times from A (S low) or B (S high) crossing VDD/2 upwards to X reaching 0.95 VDD |

The settled levels are read 0.3 ns before the end of each step.

The transient's steps follow the truncation error with `reltol=1e-4 trtol=0.4 chgtol=1e-17` and
are at most 50 ps. Against the earlier deck (steps of at most 10 ps, ngspice's default tolerances)
every row's figures moved by at most 0.32% in one run of both decks on the same two cores, and the
bench ran 2.4 times as fast with the chain and supply benches (CI times, section Where the time
goes). The results below were made with the earlier decks, 5 ps steps up to commit 529524c and
10 ps after it. One run of the bench at ss, 1.08 V and -40 C on the extracted cells of commit
529524c gave restore times of 2.0528 and 2.0434 ns with 2 ps steps, 2.0525 and 2.0431 ns with 5 ps,
2.0513 and 2.0419 ns with 10 ps and 2.0464 and 2.0378 ns with 20 ps (`urmux_mux2ptl_1` and
`urmux_mux2ptl_2`).

## Rows

`signoff run signoff/urmux.toml` runs the bench on the extracted netlists at the corners tt
(1.20 V), ss (1.08 V), ss_cold (1.08 V) and sf_cold (slow NMOS, fast PMOS, 1.08 V), each at -40, 25
and 125 C. The locked level rows take 30 mismatch samples at tt. The project adds the same level
rows without mismatch at every corner (`ptl1_*_corners`, `ptl2_*_corners`) and all five rows of
each cell with 30 mismatch samples at ss_cold (`ptl1_*_cold_mc`, `ptl2_*_cold_mc`).

## Results

The first table gives the values of `urmux_mux2ptl_1` from `signoff run -j 2 signoff/urmux.toml`
at commit d7d4689 without mismatch. X is restored to the full supply by the keeper, so its settled
high level is the supply at every corner. The last column is the level that the pass device alone gives X 1 ns after a step
on A, from the restorer bench (`python -m urmux.restorer`) on the schematic at the same commit. It
is the internal level before restoring, and the restore margin is measured against it.

| Corner | VDD (V) | T (C) | X high (of VDD) | X low (of VDD) | Y high | Y low | X restore (ns) | X at 1 ns, no keeper (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | -40 | 1.0000 | 3.3e-08 | 1.0000 | 5.9e-09 | 0.456 | 0.729 |
| tt | 1.20 | 25 | 1.0000 | 1.3e-07 | 1.0000 | 3.8e-08 | 0.382 | 0.775 |
| tt | 1.20 | 125 | 1.0000 | 6.7e-06 | 1.0000 | 2.3e-06 | 0.335 | 0.848 |
| ss | 1.08 | -40 | 1.0000 | 6.2e-09 | 1.0000 | 1.0e-09 | 2.052 | 0.544 |
| ss | 1.08 | 25 | 1.0000 | 1.6e-08 | 1.0000 | 3.8e-09 | 1.099 | 0.573 |
| ss | 1.08 | 125 | 1.0000 | 1.3e-06 | 1.0000 | 5.0e-07 | 0.645 | 0.672 |
| sf | 1.08 | -40 | 1.0000 | 1.8e-08 | 1.0000 | 5.4e-09 | 1.179 | 0.572 |
| sf | 1.08 | 25 | 1.0000 | 1.9e-07 | 1.0000 | 1.2e-07 | 0.733 | 0.616 |
| sf | 1.08 | 125 | 1.0000 | 1.1e-05 | 1.0000 | 6.5e-06 | 0.490 | 0.703 |

The ss_cold corner is ss at 1.08 V, and since every row is held at all three temperatures its
values equal those of ss. At ss, 1.08 V and -40 C, X settles at 1.0000 of VDD and restores in
2.052 ns. With 30 mismatch samples there, the longest restore time was 2.576 ns (sample 5), within
the 3.0 ns limit. Before I2 and the keeper were sized for the chain (commit 7806c63), these were
1.972 ns and 2.712 ns. The 1.0 ns stretch limit is missed at ss from -40 to 25 C and at sf at
-40 C.

The values of `urmux_mux2ptl_2` come from `signoff run signoff/urmux.toml -j 2` at commit
65fa095, with I1's NMOS in two fingers, a 0.15/0.13 um PMOS in I1 and a 0.45/0.25 um keeper. The
same run left the levels of `urmux_mux2ptl_1` above unchanged and its restore times within 1.5 ps
of them. The last column comes from the restorer bench at commit c659df5, which has the same
schematic.

| Corner | VDD (V) | T (C) | X high (of VDD) | X low (of VDD) | Y high | Y low | X restore (ns) | X at 1 ns, no keeper (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | -40 | 1.0000 | 3.3e-08 | 1.0000 | 5.8e-09 | 0.426 | 0.715 |
| tt | 1.20 | 25 | 1.0000 | 1.4e-07 | 1.0000 | 4.4e-08 | 0.361 | 0.761 |
| tt | 1.20 | 125 | 1.0000 | 6.9e-06 | 1.0000 | 2.8e-06 | 0.318 | 0.831 |
| ss | 1.08 | -40 | 1.0000 | 6.1e-09 | 1.0000 | 1.0e-09 | 1.843 | 0.527 |
| ss | 1.08 | 25 | 1.0000 | 1.6e-08 | 1.0000 | 4.2e-09 | 0.996 | 0.551 |
| ss | 1.08 | 125 | 1.0000 | 1.4e-06 | 1.0000 | 5.9e-07 | 0.595 | 0.655 |
| sf | 1.08 | -40 | 1.0000 | 1.7e-08 | 1.0000 | 6.4e-09 | 1.083 | 0.556 |
| sf | 1.08 | 25 | 1.0000 | 1.9e-07 | 1.0000 | 1.5e-07 | 0.678 | 0.598 |
| sf | 1.08 | 125 | 1.0000 | 1.1e-05 | 1.0000 | 7.9e-06 | 0.458 | 0.686 |

Every `ptl2_*` row holds. With 30 mismatch samples at ss, 1.08 V and -40 C, the longest restore
time of X was 2.510 ns (sample 9), 0.49 ns within the 3.0 ns limit, where `urmux_mux2ptl_1` took
2.575 ns (sample 5). The levels stayed within 7.0e-09 VDD of the rails. With 30 samples at tt and
each temperature, X settled at 0.999967 of VDD or more when high and at 9.5e-06 or less when low.
Without mismatch, X restores 0.21 ns sooner than in `urmux_mux2ptl_1` at ss and -40 C, because
I1's second NMOS finger pulls XB down faster and the wider keeper then closes the loop sooner.
Note that the worst of 30 samples depends on which mismatch each extracted device draws, and
sizing runs of the earlier cell of commit 7d8c839 with the same sizes on two extracted netlists
gave worst samples 0.28 ns apart (see Two output fingers in the document Cells). That cell
restored X in 2.043 ns without mismatch and in 2.627 ns in its worst sample.

`tests/test_ptl_swing.py` runs the bench at ss, 1.08 V and -40 C with its own models and the
extracted netlists, writes the waveforms, and reads the restore time again by interpolating the
crossings, for both cells. Both readings agree within 1%.
