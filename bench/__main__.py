"""python -m bench <liberty> [--datasheet docs/datasheet.md]: see bench/run.py."""
import sys

from bench.run import main

sys.exit(main())
