"""python -m quorumcells.stick <cell> [--stick FILE] [--out DIR]"""
import argparse
import sys

from . import StickError, build


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m quorumcells.stick")
    ap.add_argument("cell")
    ap.add_argument("--stick")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        gds = build(a.cell, a.stick, a.out)
    except StickError as exc:
        print(f"stick: {exc}", file=sys.stderr)
        return 1
    print(f"stick: wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
