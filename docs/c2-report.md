# The three 2-input C-element topologies side by side

Written by `make` (quorumcells/report.py, `python -m quorumcells.report`) from the run
folders; do not edit. Reported, not gated (quorumcells library specification, §11).
Every figure is the datasheet's (docs/datasheet.md), read from the same results; speed
and the ratios are computed here from them (Definitions, below). A topology not built
yet says so in its column.

## At tt_025C_0v50 (tt, 25 C, 0.50 V), and Vmin against temperature

| figure | c2_vanberkel_1 | c2_sutherland_1 | c2_martin_1 | best |
|---|---|---|---|---|
| Vmin at tt_025C_0v50 (tt, 25 C) (V) | 0.21 | not built | not built | n/a: 1 of 3 with figures |
| Vmin at ss_n40C_0v50 (ss, -40 C) (V) | 0.38 | not built | not built | n/a: 1 of 3 with figures |
| Vmin at ss_125C_0v50 (ss, 125 C) (V) | 0.38 | not built | not built | n/a: 1 of 3 with figures |
| Vmin, the highest of those corners (V) | 0.38 | not built | not built | n/a: 1 of 3 with figures |
| delay per transition (ns) | 174.2 | not built | not built | n/a: 1 of 3 with figures |
| speed (MTPS) | 5.741 | not built | not built | n/a: 1 of 3 with figures |
| energy per transition, EPT (fJ) | 1.889 | not built | not built | n/a: 1 of 3 with figures |
| leakage, LKP (pW) | 5.709 | not built | not built | n/a: 1 of 3 with figures |
| area (um^2) | 18.768 | not built | not built | n/a: 1 of 3 with figures |
| speed-energy (MTPS/fJ) | 3.04 | not built | not built | n/a: 1 of 3 with figures |
| speed-leakage (MTPS/pW) | 1.006 | not built | not built | n/a: 1 of 3 with figures |
| speed-area (MTPS/um^2) | 0.3059 | not built | not built | n/a: 1 of 3 with figures |
| run | R1 | not built | not built | |

## The kit's C-element, for comparison

The kit's cells of compare/kit_cells.yaml whose family is c2, read where they lie in the
kit and extracted by the same Magic extraction, on the same benches at tt_025C_0v50, in
two rows: at equal load (the library's inv_1 drives each input and four inv_1 inputs
load the output, as for the topologies above) and in the kit's own environment (the
kit's inverter, sky130_fd_sc_hd__inv_1, drives each input and four of its inputs load
the output). Vmin is measured at tt_025C_0v50 alone. Leakage is measured on the cell
alone, without driver or load: the same in both rows.

| kit cell | environment | Vmin (V) | delay (ns) | speed (MTPS) | EPT (fJ) | LKP (pW) | area (um^2) | speed-energy (MTPS/fJ) | speed-leakage (MTPS/pW) | speed-area (MTPS/um^2) | run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__maj3_1 | at equal load | 0.31 | 4397 | 0.2274 | 2.191 | 0.01025 | 10.010 | 0.1038 | 22.18 | 0.02272 | R2 |
| sky130_fd_sc_hd__maj3_1 | in the kit's own environment | 0.31 | 4793 | 0.2086 | 2.184 | 0.01025 | 10.010 | 0.0955 | 20.35 | 0.02084 | R3 |

## Definitions

- Vmin: the datasheet's, by §5.1 (the stepped result, agreed by bisection), at the corners of §5.2: tt_025C_0v50 (tt, 25 C), ss_n40C_0v50 (ss, -40 C), ss_125C_0v50 (ss, 125 C); the highest of them is the least supply down to which every arc passed at all three (each scan passed every supply from 1.80 V down to its Vmin). "best" is the lowest.
- Delay, energy per transition (EPT) and leakage (LKP): the datasheet's, at tt_025C_0v50: delay and EPT the means over the output edges of the output-switching arcs (an inv_1 driver on each input, a load of four inv_1 inputs), EPT the energy the cell's own supply delivers in the arc beyond its static draw; LKP the mean over the static states. Area: the cell's width times its height.
- Speed: transitions per second = 1 / t_d, where t_d is the delay per transition: the mean 50 %-50 % delay over every output edge of the cell's output-switching arcs (the datasheet's delay). "Voltage Scaling on C-Elements", section III.B, takes the average number of transitions per second as the speed and derives it from the average propagation delay of all transition arcs. Given in MTPS (10^6 transitions per second; the study's GTPS are 10^9).
- Speed-energy = speed / EPT (section III.C: GTPS/EPT), EPT the energy per transition; in MTPS/fJ.
- Speed-leakage = speed / LKP (section III.C: GTPS/LKP), LKP the leakage power; in MTPS/pW.
- Speed-area = speed / area (section III.C: GTPS/Area), area the cell's footprint; in MTPS/um^2.
- For speed and the three ratios "best" is the highest; for the others the lowest.

## Runs

- R1: c2_vanberkel_1 figures: `python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_0v50` at tt_025C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.vmin c2_vanberkel_1 --corner tt_025C_0v50` at tt_025C_0v50, commit 6e2d0a471711; `python -m quorumcells.char.vmin c2_vanberkel_1 --corner ss_n40C_0v50` at ss_n40C_0v50, commit 6e2d0a471711; `python -m quorumcells.char.vmin c2_vanberkel_1 --corner ss_125C_0v50` at ss_125C_0v50, commit 6e2d0a471711
- R2: sky130_fd_sc_hd__maj3_1, at equal load figures: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711
- R3: sky130_fd_sc_hd__maj3_1, in the kit's own environment figures: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711; Vmin: `python -m quorumcells.char.kit` at tt_025C_0v50, commit 6e2d0a471711
