# qc12t datasheet

Written by `make` (quorumcells/datasheet.py) from the run folders; do not edit.
Figures of the quorumcells library specification, §4: delay and energy per
transition averaged over the output-switching arcs, each input driven by an
inv_1 fed the source edges stated under each table, and a load of four inv_1
inputs (FO4); leakage averaged over the static states; Vmin by §5.1 (stepped
from 1.80 V by 0.01 V, confirmed by bisection), at the corners §6 lists for Vmin
(elsewhere: not measured). All on Magic's extracted netlists with parasitic
capacitance, ngspice 45, the kit's models; one table per Liberty corner of §6.
The independent bench (bench/, decks and judge of its own) re-measures the
figures of every row of the cells and of the kit: area, delay, energy and
leakage at each Liberty corner (`python -m bench`, its drivers fed the source
edges stated here); each Vmin and each end of a supply window, passing there and
failing one step beyond, at each Vmin corner (`python -m bench.vmin`). The sites
table is read from the LEF alone.

## Cells of this build

From the cells' cards (cells/<cell>/cell.yaml): the cells `make` built, by family.

| family | cells |
|---|---|
| c2 | c2_vanberkel_1 |
| inv | inv_1 |
| tap | tap_1 |

Not built yet (each a row of the list of unmet figures, `make unmet`): of §9,
c2_martin_1, c2_sutherland_1, dff_tspc_1, the block pipeline4; of §10, inv_2,
inv_4, buf_2, buf_4, tie_1, fill_1, fill_2, fill_4, c2_martin_2,
c2_sutherland_2, c2_vanberkel_2, c2p_vanberkel_1, c2rn_vanberkel_1,
c3_vanberkel_1, dff_tspc_rn_1, pulsegen_1, plat_1, plat_2, dff_static_1.

## qc12t cells at tt_025C_0v50 (tt, 25 C, 0.50 V)

| cell | corner | area (um^2) | Vmin (V) | delay (ns) | energy (fJ) | leakage (pW) | run |
|---|---|---|---|---|---|---|---|
| c2_vanberkel_1 | tt_025C_0v50 | 18.768 | 0.21 | 174.2 | 1.889 | 5.709 | R1 |
| inv_1 | tt_025C_0v50 | 5.630 | 0.17 | 76.34 | 1.092 | 2.161 | R2 |

Source edges before the drivers at tt_025C_0v50: the library's input-edge shape
(the edge_rise_tau and edge_fall_tau lines in the header of
qc12t__tt_025C_0v50.lib), 10-90 % 31.93 ns rising and 29.67 ns falling, a
quarter of the corner's inv_1 FO4 edge of that direction; each ideal source
starts from rest, and the delay runs from the cell's own input pin. Read from
the characterisation results of the rows above (their runs are listed under
Runs).

## qc12t cells at ss_n40C_0v50 (ss, -40 C, 0.50 V)

| cell | corner | area (um^2) | Vmin (V) | delay (ns) | energy (fJ) | leakage (pW) | run |
|---|---|---|---|---|---|---|---|
| c2_vanberkel_1 | ss_n40C_0v50 | 18.768 | 0.38 | 18180 | 1.782 | 0.000352 | R3 |
| inv_1 | ss_n40C_0v50 | 5.630 | 0.36 | 7884 | 1.032 | 0.0001063 | R4 |

Source edges before the drivers at ss_n40C_0v50: the library's input-edge shape
(the edge_rise_tau and edge_fall_tau lines in the header of
qc12t__ss_n40C_0v50.lib), 10-90 % 3.313 us rising and 2.751 us falling, a
quarter of the corner's inv_1 FO4 edge of that direction; each ideal source
starts from rest, and the delay runs from the cell's own input pin. Read from
the characterisation results of the rows above (their runs are listed under
Runs).

## qc12t cells at ff_125C_0v50 (ff, 125 C, 0.50 V)

| cell | corner | area (um^2) | Vmin (V) | delay (ns) | energy (fJ) | leakage (pW) | run |
|---|---|---|---|---|---|---|---|
| c2_vanberkel_1 | ff_125C_0v50 | 18.768 | not measured | 6.006 | 2.206 | 8388 | R5 |
| inv_1 | ff_125C_0v50 | 5.630 | not measured | 2.771 | 1.235 | 3429 | R6 |

Source edges before the drivers at ff_125C_0v50: the library's input-edge shape
(the edge_rise_tau and edge_fall_tau lines in the header of
qc12t__ff_125C_0v50.lib), 10-90 % 987.7 ps rising and 1.613 ns falling, a
quarter of the corner's inv_1 FO4 edge of that direction; each ideal source
starts from rest, and the delay runs from the cell's own input pin. Read from
the characterisation results of the rows above (their runs are listed under
Runs).

## qc12t cells at tt_025C_1v80 (tt, 25 C, 1.80 V)

| cell | corner | area (um^2) | Vmin (V) | delay (ns) | energy (fJ) | leakage (pW) | run |
|---|---|---|---|---|---|---|---|
| c2_vanberkel_1 | tt_025C_1v80 | 18.768 | not measured | 0.1351 | 31.31 | 429.8 | R7 |
| inv_1 | tt_025C_1v80 | 5.630 | not measured | 0.06489 | 17.69 | 253 | R8 |

Source edges before the drivers at tt_025C_1v80: the library's input-edge shape
(the edge_rise_tau and edge_fall_tau lines in the header of
qc12t__tt_025C_1v80.lib), 10-90 % 35.67 ps rising and 28.95 ps falling, a
quarter of the corner's inv_1 FO4 edge of that direction; each ideal source
starts from rest, and the delay runs from the cell's own input pin. Read from
the characterisation results of the rows above (their runs are listed under
Runs).

## Vmin by corner (§5.2)

Target 0.50 V at tt_025C_0v50; at the other corners a Vmin above
0.50 V goes on the list of unmet figures.

| cell | tt_025C_0v50 (V) | ss_n40C_0v50 (V) | ss_125C_0v50 (V) | run |
|---|---|---|---|---|
| c2_vanberkel_1 | 0.21 | 0.38 | 0.38 | R9 |
| inv_1 | 0.17 | 0.36 | 0.32 | R10 |

## Supply windows (§5.1)

The stepped scan goes on past its first failure down to 0.10 V (further down
where nothing failed by then): Vmin by §5.1 item 4 is the last supply before the
first failure going down; the windows are the supplies of the scan at which every
arc passes, or some arc fails. A window's end at an end of the scan is that end,
not a failure.

| cell | corner | Vmin (V) | scanned (V) | every arc passes | some arc fails | run |
|---|---|---|---|---|---|---|
| c2_vanberkel_1 | tt_025C_0v50 | 0.21 | 0.10-1.80 | 0.21-1.80 V | 0.10-0.20 V | R9 |
| c2_vanberkel_1 | ss_n40C_0v50 | 0.38 | 0.10-1.80 | 0.38-1.80 V | 0.10-0.37 V | R9 |
| c2_vanberkel_1 | ss_125C_0v50 | 0.38 | 0.10-1.80 | 0.38-1.80 V | 0.10-0.37 V | R9 |
| inv_1 | tt_025C_0v50 | 0.17 | 0.10-1.80 | 0.17-1.80 V | 0.10-0.16 V | R10 |
| inv_1 | ss_n40C_0v50 | 0.36 | 0.10-1.80 | 0.36-1.80 V | 0.10-0.35 V | R10 |
| inv_1 | ss_125C_0v50 | 0.32 | 0.10-1.80 | 0.32-1.80 V | 0.10-0.31 V | R10 |

## Sites and met1 obstructions (LEF)

From the build's LEF, build/lib/qc12t.lef, written by `python -m
quorumcells.views all`: each MACRO's SIZE width over the library SITE's width
(0.46 um), and the number of OBS rectangles on met1.

| cell | SITE | width (um) | height (um) | sites | met1 OBS rectangles |
|---|---|---|---|---|---|
| c2_vanberkel_1 | qc12t | 4.600 | 4.080 | 10 | 17 |
| inv_1 | qc12t | 1.380 | 4.080 | 3 | 0 |
| tap_1 | qc12t | 0.460 | 4.080 | 1 | 0 |

## The kit's cells, for comparison, at tt_025C_0v50

Read where they lie in the kit, extracted by the same Magic extraction and
simulated by the same benches at the same corner, each in two rows: "at equal
load" (the library's inv_1 drives each input and four inv_1 inputs load the
output, as for the library's cells above) and "in the kit's own environment"
(the kit's sky130_fd_sc_hd__inv_1 drives each input and four of its inputs load
the output, extracted from the kit's layout as the cell is). The ideal sources
before the drivers are the same in both: the two rows differ in the edges the
drivers make at the cell's inputs and in the load, so the row at equal load
alone shows the kit cell as the library's inv_1 drives it, not as the kit's own
cells do. Leakage is measured on the cell alone. The independent bench (bench/)
re-measures the kit's rows on decks of its own: `python -m bench` their area,
delay, energy and leakage at the rows' corner, `python -m bench.vmin` their
Vmin.

| cell | corner | area (um^2) | Vmin (V) | delay (ns) | energy (fJ) | leakage (pW) | run |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1, at equal load | tt_025C_0v50 | 3.754 | 0.28 | 797.8 | 1.121 | 0.006724 | R11 |
| sky130_fd_sc_hd__inv_1, in the kit's own environment | tt_025C_0v50 | 3.754 | 0.28 | 1136 | 1.118 | 0.006724 | R12 |
| sky130_fd_sc_hd__maj3_1, at equal load | tt_025C_0v50 | 10.010 | 0.31 | 4397 | 2.191 | 0.01025 | R13 |
| sky130_fd_sc_hd__maj3_1, in the kit's own environment | tt_025C_0v50 | 10.010 | 0.31 | 4793 | 2.184 | 0.01025 | R14 |

Source edges before the drivers of the kit's rows at tt_025C_0v50: the library's
input-edge shape (the edge_rise_tau and edge_fall_tau lines in the header of
qc12t__tt_025C_0v50.lib), 10-90 % 31.93 ns rising and 29.67 ns falling, a
quarter of the corner's inv_1 FO4 edge of that direction; each ideal source
starts from rest, and the delay runs from the cell's own input pin. Read from
the characterisation results of the rows above (their runs are listed under
Runs).

Kit rows: sky130_fd_sc_hd__inv_1: the kit's inv_1; sky130_fd_sc_hd__maj3_1: the kit's maj3_1, X wired to C (a C-element).

## Runs

- R1: c2_vanberkel_1 figures: `python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_0v50` at tt_025C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.vmin c2_vanberkel_1 --corner tt_025C_0v50` at tt_025C_0v50, commit 6e2d0a471711
- R2: inv_1 figures: `python -m quorumcells.char.characterise inv_1 --corner tt_025C_0v50` at tt_025C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.vmin inv_1 --corner tt_025C_0v50` at tt_025C_0v50, commit 6e2d0a471711
- R3: c2_vanberkel_1 figures: `python -m quorumcells.char.characterise c2_vanberkel_1 --corner ss_n40C_0v50` at ss_n40C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.vmin c2_vanberkel_1 --corner ss_n40C_0v50` at ss_n40C_0v50, commit 6e2d0a471711
- R4: inv_1 figures: `python -m quorumcells.char.characterise inv_1 --corner ss_n40C_0v50` at ss_n40C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.vmin inv_1 --corner ss_n40C_0v50` at ss_n40C_0v50, commit 6e2d0a471711
- R5: c2_vanberkel_1 figures: `python -m quorumcells.char.characterise c2_vanberkel_1 --corner ff_125C_0v50` at ff_125C_0v50, commit 6e2d0a471711
- R6: inv_1 figures: `python -m quorumcells.char.characterise inv_1 --corner ff_125C_0v50` at ff_125C_0v50, commit 6e2d0a471711
- R7: c2_vanberkel_1 figures: `python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_1v80` at tt_025C_1v80, commit 6e2d0a471711
- R8: inv_1 figures: `python -m quorumcells.char.characterise inv_1 --corner tt_025C_1v80` at tt_025C_1v80, commit 6e2d0a471711
- R9: c2_vanberkel_1 Vmin: `python -m quorumcells.char.vmin c2_vanberkel_1 --corner tt_025C_0v50` at tt_025C_0v50, commit 6e2d0a471711; `python -m quorumcells.char.vmin c2_vanberkel_1 --corner ss_n40C_0v50` at ss_n40C_0v50, commit 6e2d0a471711; `python -m quorumcells.char.vmin c2_vanberkel_1 --corner ss_125C_0v50` at ss_125C_0v50, commit 6e2d0a471711
- R10: inv_1 Vmin: `python -m quorumcells.char.vmin inv_1 --corner tt_025C_0v50` at tt_025C_0v50, commit 6e2d0a471711; `python -m quorumcells.char.vmin inv_1 --corner ss_n40C_0v50` at ss_n40C_0v50, commit 6e2d0a471711; `python -m quorumcells.char.vmin inv_1 --corner ss_125C_0v50` at ss_125C_0v50, commit 6e2d0a471711
- R11: sky130_fd_sc_hd__inv_1, at equal load figures: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711
- R12: sky130_fd_sc_hd__inv_1, in the kit's own environment figures: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711
- R13: sky130_fd_sc_hd__maj3_1, at equal load figures: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711
- R14: sky130_fd_sc_hd__maj3_1, in the kit's own environment figures: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711
