# quorumcells

Python device PCells, and **qc12t**, a 12-track SKY130 (sky130A) standard-cell
library built from them, of C-elements and single-phase sequentials for
supplies near 0.5 V. The numbers it answers to are in the quorumcells library
specification (`../shared/spec/`).

## Two commands

On a fresh machine with `../shared` beside the clone and the kit under
`$PDK_ROOT` (default `/opt/pdk`):

    make          # venvs, every cell through every step, lib/ views, docs/datasheet.md
    make test     # the tests (builds first), then the list of unmet figures

`make` makes two venvs: `.venv/hdl` (hdl21 7.0.0, sky130-hdl21 7.0.0) for the
cells' Hdl21 modules and `.venv/py` (gdstk, jinja2, liberty-parser, pytest,
PyYAML, numpy) for the rest. CI runs `bash .ci/run`, which calls `make test`.

## The pipeline (the Makefile)

    cells/<cell>/<cell>.stick --stick compiler + PCells--> GDS --Magic--> .mag
    cells/<cell>/<cell>.py    --Hdl21-->                   CDL
    -> DRC (Magic drc(full), KLayout sky130A_mr.drc, on abutment contexts with tap_1)
    -> LVS (Magic extraction, netgen, port order) -> extraction with parasitic C
    -> Vmin (stepped + bisection), characterisation (ngspice 45)
    -> views (LEF, Liberty, Verilog, CDL in lib/) -> docs/datasheet.md

One cell, one step: `make drc CELL=c2_vanberkel_1`, `make lvs CELL=inv_1
[SCHEMATIC=path]`, `make pex CELL=...`, `make vmin CELL=...`, `make char
CELL=...`; `make help` lists them. Run folders are under `build/` (never
committed). `make benchmark` prints wall time and ngspice processes per cell
and corner (a benchmark, not a test).

## Where things are

- `cells/<cell>/`: the cell's Hdl21 module and stick file, nothing else.
- `tech/template.yaml`: the template (spec §3 values, and the y values the
  project fixes); `tech/sky130a.yaml`: layers and rule values with the kit's
  rule names.
- `quorumcells/pcells/` (gdstk PCells), `stick/` (the stick compiler and its
  file format), `signoff/` (Magic, KLayout, netgen runs and verdicts), `char/`
  (ngspice benches), `views/` (LEF, Liberty via jinja2, Verilog, CDL),
  `unmet.py` (the list of unmet figures), `datasheet.py`.
- `bench/`: the independent SPICE benches that re-measure the Liberty and
  datasheet figures (a gate of `make`: `make bench`).
- `compare/kit_cells.yaml`: the kit's cells the datasheet sets beside the
  library's, read where they lie in the kit.
- `lib/`: the committed views; `docs/datasheet.md`: written by `make`.
- `tests/`: the tests; `tests/listed_misses.yaml`: test cases that fail today,
  each with its reason (printed on the list of unmet figures).

## The stick format

See `quorumcells/stick/compiler.py` (docstring) and the three cells'
stick files: a text grid, columns 0.23 um apart, rows named after the
template's tracks (`t<j>`), the diffusion rows (`N`, `P` with their W) and
the rails; three planes (device, li1, met1).
