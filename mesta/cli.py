"""The command loop that the layout builder and the schematic writer share"""
import argparse
import sys


def over_cells(argv, prog, description, names, make, errors, verb="building"):
    """Parse cell names (or --all for every one of names), run make(cell) on each, print what it wrote or
    why it failed, and return 1 if any failed. make returns the path it wrote; errors are the exceptions
    that count as a failed cell rather than a crash."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("cells", nargs="*", help="cells")
    parser.add_argument("--all", action="store_true", help="every test cell")
    arguments = parser.parse_args(argv)
    cells = list(names) if arguments.all else arguments.cells
    if not cells:
        parser.error("name at least one cell, or --all")
    failed = 0
    for cell in cells:
        if verb:
            print(f"{cell}: {verb}", flush=True)
        try:
            path = make(cell)
        except errors as error:
            print(f"{cell}: FAILED: {error}", file=sys.stderr, flush=True)
            failed += 1
            continue
        print(f"{cell}: wrote {path}", flush=True)
    if failed:
        print(f"{failed} of {len(cells)} cells failed", file=sys.stderr)
        return 1
    return 0
