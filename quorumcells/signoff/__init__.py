"""Sign-off: GDS -> .mag, abutment contexts, DRC, LVS and extraction.

Each step is a module with a CLI (`python -m quorumcells.signoff.<step> <cell>`)
that writes a short verdict JSON and the tool's raw report into the cell's run
folder (build/cells/<cell>/<step>/) and exits non-zero on any failure or when
its check could not run. Magic, netgen and KLayout exit 0 whatever they find:
the verdicts come from their reports, parsed here.
"""
