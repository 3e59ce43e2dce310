# qc12t datasheet

Written by `make` (quorumcells/datasheet.py) from the run folders; do not edit.
Figures of the quorumcells library specification, §4: delay and energy per
transition averaged over the output-switching arcs, with an inv_1 driver and a
load of four inv_1 inputs (FO4); leakage averaged over the static states; Vmin
by §5.1 (stepped from 1.80 V by 0.01 V, confirmed by bisection). All on Magic's
extracted netlists with parasitic capacitance, ngspice 45, the kit's models.

## qc12t cells

| cell | corner | area (um^2) | Vmin (V) | delay (ns) | energy (fJ) | leakage (pW) | run |
|---|---|---|---|---|---|---|---|
| c2_vanberkel_1 | tt_025C_0v50 | 18.768 | 0.21 | 171.956 | 1.877 | 5.709 | R1 |
| inv_1 | tt_025C_0v50 | 5.630 | 0.17 | 76.361 | 1.093 | 2.161 | R2 |

## Vmin by corner (§5.2)

Target 0.50 V at tt_025C_0v50; at the other corners a Vmin above
0.50 V goes on the list of unmet figures.

| cell | tt_025C_0v50 (V) | ss_n40C_0v50 (V) | ss_125C_0v50 (V) | run |
|---|---|---|---|---|
| c2_vanberkel_1 | 0.21 | 0.38 | 0.38 | R3 |
| inv_1 | 0.17 | 0.36 | 0.32 | R4 |

## The kit's cells, for comparison

Read where they lie in the kit, extracted by the same Magic extraction and
simulated by the same benches at the same corner.

| cell | corner | area (um^2) | Vmin (V) | delay (ns) | energy (fJ) | leakage (pW) | run |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_0v50 | 3.754 | 0.28 | 797.049 | 1.120 | 0.007 | R5 |
| sky130_fd_sc_hd__maj3_1 | tt_025C_0v50 | 10.010 | 0.31 | 4340.747 | 2.186 | 0.010 | R6 |

Kit rows: sky130_fd_sc_hd__inv_1: the kit's inv_1; sky130_fd_sc_hd__maj3_1: the kit's maj3_1, X wired to C (a C-element).

## Runs

- R1: c2_vanberkel_1 figures: `python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_0v50` at tt_025C_0v50, commit 0637aee7e62e; Vmin: `python -m quorumcells.char.vmin c2_vanberkel_1` at tt_025C_0v50, commit 0637aee7e62e
- R2: inv_1 figures: `python -m quorumcells.char.characterise inv_1 --corner tt_025C_0v50` at tt_025C_0v50, commit 0637aee7e62e; Vmin: `python -m quorumcells.char.vmin inv_1` at tt_025C_0v50, commit 0637aee7e62e
- R3: c2_vanberkel_1 Vmin: `python -m quorumcells.char.vmin c2_vanberkel_1` at tt_025C_0v50, commit 0637aee7e62e; `python -m quorumcells.char.vmin c2_vanberkel_1 --corner ss_n40C_0v50` at ss_n40C_0v50, commit 0637aee7e62e; `python -m quorumcells.char.vmin c2_vanberkel_1 --corner ss_125C_0v50` at ss_125C_0v50, commit 0637aee7e62e
- R4: inv_1 Vmin: `python -m quorumcells.char.vmin inv_1` at tt_025C_0v50, commit 0637aee7e62e; `python -m quorumcells.char.vmin inv_1 --corner ss_n40C_0v50` at ss_n40C_0v50, commit 0637aee7e62e; `python -m quorumcells.char.vmin inv_1 --corner ss_125C_0v50` at ss_125C_0v50, commit 0637aee7e62e
- R5: sky130_fd_sc_hd__inv_1 figures: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 0637aee7e62e; Vmin: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 0637aee7e62e
- R6: sky130_fd_sc_hd__maj3_1 figures: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 0637aee7e62e; Vmin: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 0637aee7e62e
