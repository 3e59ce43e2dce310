"""python -m bench <liberty> --corner <corner> [--datasheet docs/datasheet.md]
[--report F]: the independent bench's gate at one Liberty corner (bench/run.py)."""
import sys

from bench.run import main

sys.exit(main())
