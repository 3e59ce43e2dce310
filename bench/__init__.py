"""quorumcells' independent bench: SPICE decks written from templates
(bench/decks/*.sp.j2) and the bench's own family table (bench/families.py)
that re-measure, on the extracted netlists, one entry of each Liberty type
per cell and each datasheet figure at every Liberty corner, after deriving
the corner's input edge shape; and a gate comparing them (bench/run.py).
It imports nothing of the characteriser (quorumcells.char, families,
stategraph, cards); quorumcells.config and quorumcells.tools only."""
