"""quorumcells' independent bench: plain SPICE decks (bench/decks/) that
re-measure, on the extracted netlists, one entry of each Liberty type per
cell and each datasheet figure, and a gate comparing them (bench/run.py).
It shares no code with the characteriser (quorumcells.char)."""
