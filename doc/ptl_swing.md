# Swing of the pass-transistor MUX2

`benches/ptl_swing.sp` drives A, B and S of `urmux_mux2ptl_1` from `urmux_inv_1` cells and loads
Y with 10 fF. Every input toggles in turn, 12 ns a step, through 13 states that cover each data
edge with S low and high, each select edge with either input selected, and the unselected input
toggling. The bench prints five figures.

| Figure | Meaning |
|---|---|
| `x_high_frac_1` | lowest settled level of X in the states where X is high, as a fraction of VDD |
| `x_low_frac_1` | highest settled level of X where X is low |
| `y_high_frac_1`, `y_low_frac_1` | the same for Y |
| `x_restore_ns_1` | the longer of the two times from A (S low) or B (S high) crossing VDD/2 upwards to X reaching 0.95 VDD |

The settled levels are read 0.3 ns before the end of each step.

## Rows

`signoff run signoff/urmux.toml` runs the bench on the extracted netlists at the corners tt
(1.20 V), ss (1.08 V), ss_cold (1.08 V) and sf_cold (slow NMOS, fast PMOS, 1.08 V), each at -40, 25
and 125 C. The locked level rows take 30 mismatch samples at tt. The project adds the same level
rows without mismatch at every corner (`ptl1_*_corners`) and all five rows with 30 mismatch
samples at ss_cold (`ptl1_*_cold_mc`).

## Results

The table gives the values of `signoff run -j 2 signoff/urmux.toml` at commit d7d4689 without
mismatch. X is restored to the full supply by the keeper, so its settled high level is the supply
at every corner. The last column is the level that the pass device alone gives X 1 ns after a step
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

`tests/test_ptl_swing.py` runs the bench at ss, 1.08 V and -40 C with its own models and the
extracted netlists, writes the waveforms, and reads the restore time again by interpolating the
crossings. Both readings agree within 1%.
