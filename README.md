# quorumcells

Python device PCells, and **qc12t**, a 12-track SKY130 (sky130A) standard-cell
library built from them, for supplies near 0.5 V. The numbers it answers to
are in the quorumcells library specification (`../shared/spec/`).

The library is meant to hold C-elements and single-phase sequentials (the
specification's §9 first release and §10 phase 2); it does not yet. At commit
2b7c435 it holds three cells: an inverter (`inv_1`), the tap cell (`tap_1`)
and one C-element, van Berkel's (`c2_vanberkel_1`). Not built: any sequential
cell (the TSPC flip-flops, the latches, the pulse generator), the Martin and
Sutherland C-elements, every other cell of phase 2, the routed block
`pipeline4`, and of the PCells' parts list the guard ring and the
li1-met1-met2 via stack. What a build holds is written by `make` into
docs/datasheet.md ("Cells of this build", from the cells' cards), and the
list of unmet figures (`make unmet`, printed at the end of `make test`) names
every cell, PCell, figure and fault of the specification not built or not
met yet.

## Two commands

On a fresh machine with `../shared` beside the clone and the kit under
`$PDK_ROOT` (default `/opt/pdk`):

    make          # venvs, every cell through every step, the views in build/lib/, docs/datasheet.md
    make test     # the tests (builds first), then the list of unmet figures

`lib/` holds the committed views and is written by one command alone:

    make lib      # copy the views of build/lib/ into lib/ (to be committed)

`make` never writes `lib/`: it compares the committed views with the ones it
has just regenerated (LEF, Verilog and CDL equal, comments aside; each Liberty
number within 1 %, or 0.5 ps for a time, whichever is larger) and fails,
naming each difference, when they part (`make committed`; the quorumcells
library specification, §8, committed views).

`make` makes two venvs: `.venv/hdl` (hdl21 7.0.0, sky130-hdl21 7.0.0) for the
cells' Hdl21 modules and `.venv/py` (gdstk, jinja2, liberty-parser, pytest,
PyYAML, numpy, klayout) for the rest. CI runs `bash .ci/run`, which calls `make test`.

## The pipeline (the Makefile)

    cells/<cell>/cell.yaml    --quorumcells.cards-->       build/cells.mk (the cell lists)
    cells/<cell>/<cell>.stick --stick compiler + PCells--> GDS --Magic--> .mag
                                                           (+ the contacts it meant)
    cells/<cell>/<cell>.py    --Hdl21-->                   CDL
    -> DRC (Magic drc(full), KLayout sky130A_mr.drc, on abutment contexts with tap_1)
    -> contacts (licon1 and mcon cuts on the GDS against the compiler's count)
    -> not a kit cell (KLayout XOR of diff, poly, met1 against every kit cell laid
       out under $PDK_ROOT or $FLOW_HOME: the kit's hd, hdll beside it, the flow
       platforms' copies of hd and hs; see "Not a kit cell" below)
    -> LVS (Magic extraction, netgen, port order) -> extraction with parasitic C
    -> function (the extracted netlist against the Verilog model, every arc, at the
       functional corners; the tap cell's DC test)
    -> Vmin (stepped + bisection) at the spec's Vmin corners
    -> input edge shape (inv_1) and characterisation (ngspice 45) at every Liberty corner
    -> views (LEF, a Liberty per corner, Verilog, CDL in build/lib/) -> docs/datasheet.md
    -> docs/c2-report.md: the 2-input C-element topologies side by side with the kit's
       maj3_1 at equal load and in the kit's own environment (§11; quorumcells/report.py)
    -> the independent bench (bench/: its own decks and judge, nothing of the
       characteriser): each Liberty entry type and each datasheet figure, the kit's
       rows among them, at every Liberty corner; each Vmin and supply window the
       datasheet prints, the kit's rows' Vmin among them, at every Vmin corner
       (`python -m bench.vmin`)
    -> the timing correlation at every Liberty corner
    -> the committed views (lib/) against build/lib/

Every step runs at every corner of the spec that it serves (`corners` in the
spec's numbers: Liberty at tt_025C_0v50, ss_n40C_0v50, ff_125C_0v50 and
tt_025C_1v80; Vmin at tt_025C_0v50, ss_n40C_0v50, ss_125C_0v50). One cell,
one step: `make drc CELL=c2_vanberkel_1`, `make lvs CELL=inv_1
[SCHEMATIC=path]`, `make pex CELL=...`, `make vmin CELL=... [CORNER=k]`,
`make char CELL=... [CORNER=k]`; `make help` lists them. Run folders are under
`build/` (never committed). `make benchmark` prints wall time, ngspice
processes and transients per cell and corner (a benchmark, not a test).

Every tool run has a bound far above its usual time (`quorumcells/tools.py`,
`BOUNDS`, with the times they came from; the CDL writer's is `CDL_BOUND_S` in
`mk/paths.mk`; CI's whole run is bounded by the spec's `ci.max_minutes`). A run
that reaches its bound fails its gate, naming the tool and the bound.
`QC_BOUND_<TOOL>_S` sets one tool's bound and `QC_BOUND_SCALE` scales them all
(the tests shrink them to plant a hung tool). A skipped test fails its gate.

Not a kit cell (`python -m quorumcells.signoff.kitxor`): each cell's diff, poly
and met1 are XORed with those of every kit cell laid out below `$PDK_ROOT` or
`$FLOW_HOME`: every cell named `sky130_fd_sc_*__*` or `sky130_ef_sc_*__*` in any
GDS file there (also gzipped, `*.gds2`, `*.gdsii`) or OASIS file, found by what
the file holds, not by its name or folder, and every cell of a file below a
folder named `sky130_fd_sc_*`. On this machine that is 1,608 kit cells in five
files (the verdict of `python -m quorumcells.signoff.kitxor` at commit e8d3165): the kit's hd (446, the 9 `sky130_ef_sc_hd` cells among them), hdll
beside the kit (334), one hd cell of the kit's source tree, and the copies the
flow's platforms carry of hd (437, four of them drawn otherwise than the kit's)
and of hs (390). Without `FLOW_HOME` the check fails. Not done: a kit cell laid
out anywhere else on the machine is not read (the one such copy found here,
OpenRAM's `sky130_fd_sc_hd__dlxtn_1` under /opt/openram, was XORed on
2026-12-18 with the kit's own on the three layers by a one-off klayout.db
script at commit 36fdc0f, not kept and not among the tests, and is equal to
it); Magic
`.mag` files are not read; a mirrored or rotated copy is not tried.

Least and greatest values of the Liberty: each input pin's `max_transition` is
the greatest index_1 of the tables of the arcs it starts and each output's
`max_capacitance` the greatest index_2 (the specification's block limits read
them so: the largest index, the pin's limit); each capacitance range is (least,
greatest) over the pin's measured edges. The Liberty gate (`python -m
quorumcells.views check-liberty FILE`, run by `make` on every corner's file)
holds each limit to its greatest index within 1e-6, naming the file, cell, pin
and value, and a least index in its place as min for max; the writer refuses a
characterisation whose index runs the other way or whose `max_capacitance` is
not its greatest index_2. The independent bench compares each limit with the
greatest index as its own reader reads it and bounds it by what it simulated:
every output transition it simulated at the corner within every
`max_transition`, the datasheet's FO4 load (four inv_1 inputs, measured) within
every `max_capacitance`. The limits are no simulated quantity: the simulation
bounds them from one side only, so a limit written too large passes that bound
and fails its row and the gate. Each of these has tests on unequal values in
both orders and just past its limit, and a copy of the writer patched to take
the least index (tests/cases/patches/max_transition_least_index.patch) fails
both at every corner. OpenSTA's slew and capacitance checks on a routed block
are not run: the block is not built.

## A new cell

A cell is its folder, `cells/<cell>/`: the Hdl21 module `<cell>.py`, the stick
file `<cell>.stick` and the card `cell.yaml`. The card names the cell's family
(`quorumcells/families.py`: pins, next-state function, Liberty and Verilog
forms) and what the cell gets: Vmin, characterisation, the functional test,
the DC test, and the independent bench's table point at each Liberty corner
(`quorumcells/cards.py` says each field). A new cell of a known family is
those three files and nothing else, with `lib/` rewritten by `make lib` and
committed beside them; a new family is one entry in `quorumcells/families.py`
and one in the bench's own table (`bench/`). The tests that read the build
take its cells from the cards, read the datasheet's tables by row and column,
never by a cell's name as a substring, and plant a fault in a named cell's own
group of a view, never in the first one of the file: tests/test_datasheet.py
builds the section "Cells of this build" on copies of `cells/` with new cells
whose names hold a built one's (inv_1w, c2_vbk_1, inv_10, c2_vanberkel_12) or
are names of the specification's §9 and §10 lists (inv_2, c2_martin_1). Two
trial clones, each with new cells of their three files alone, then `make lib`
and `make test` (8 cores, from commit d84bc56): inv_1w (inv_1 with its nfet at W 0.50 um), c2_vbk_1,
inv_2 and c2_martin_1 (copies of inv_1 and c2_vanberkel_1); and inv_0, c2_a_1
and tap_0, which sort before the landed cells. Besides the section's test,
they failed four: two planted a fault in the first cell of a view (the
Liberty, the Verilog), one in the first device line of the CDL, and one took
the characterised cells to be all cells but tap_1. Each now reads the named
cell's own group, or the cards, as does a Liberty test that took the first cell
of the file to be a C-element; with them the whole `make test` passed on the
second trial's clone.

All ngspice runs (characterisation, the extraction's operating-point check,
the independent bench) set the kit's compatibility mode (`set ngbehavior=hsa`,
`set ng_nomodcheck`, from its `libs.tech/ngspice/spinit`) and one thread.

## Where things are

- `cells/<cell>/`: the cell's Hdl21 module, stick file and card, nothing else.
- `tech/template.yaml`: the template (spec §3 values, and the y values the
  project fixes); `tech/sky130a.yaml`: layers and rule values with the kit's
  rule names.
- `quorumcells/pcells/` (gdstk PCells: fingered nfet/pfet with shared diffusion,
  well and substrate taps, poly contact, li1-met1 mcon stack; of the parts list
  `PARTS` there, the guard ring and the li1-met1-met2 via stack are not built,
  and the list of unmet figures names each), `stick/` (the stick compiler and its
  file format), `signoff/` (Magic, KLayout, netgen runs and verdicts), `char/`
  (ngspice benches), `views/` (LEF, Liberty via jinja2, Verilog, CDL, the
  timing correlation), `families.py` (the family table), `cards.py` (the
  cards), `stategraph.py` (state graphs from the families), `unmet.py` (the
  list of unmet figures), `datasheet.py`.
- `bench/`: the independent SPICE benches that re-measure the Liberty entries,
  the datasheet's figures and its Vmin (a gate of `make`: `make bench`).
- `compare/kit_cells.yaml`: the kit's cells the datasheet sets beside the
  library's, read where they lie in the kit.
- `lib/`: the committed views, written by `make lib` alone (a copy of
  `build/lib/`); `docs/datasheet.md`: written by `make`.
- `tests/`: the tests; `tests/cases/`: test inputs the project writes itself
  (synthetic characterisations, small netlists, the planted-bug patches under
  `tests/cases/patches/`, each saying in its first lines that it is a
  deliberate test bug); `tests/fixtures/`: files taken from elsewhere (the
  shared cases c-1, c-2 and c-3, `tests/fixtures/README.md`; the kit's cells a
  test needs are read where they lie);
  `tests/listed_misses.yaml`: test cases that fail today, each with its
  reason (printed on the list of unmet figures).

## The stick format

See `quorumcells/stick/compiler.py` (docstring) and the three cells'
stick files: a text grid, columns 0.23 um apart, rows named after the
template's tracks (`t<j>`), the diffusion rows (`N`, `P` with their W) and
the rails; three planes (device, li1, met1).
A `fet` line gives chosen gates of a diffusion row another device, L or W
(`fet P 5,7 pfet_lvt 0.45 1.26`: the pfet_01v8_lvt of quorumcells library
specification, §2, used only where a committed sweep beside the cell shows a
gain); without one every gate is the row's default device at L 0.15.
