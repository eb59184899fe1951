#!/usr/bin/env python3
"""README results table"""

# Copies signoff's results table (build/signoff/nikread/spec/table.md, left by `signoff run`,
# or the table given as the first argument) into README.md between the results markers, with
# the commit of the run that made it (HEAD, or the second argument).

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "signoff" / "nikread" / "spec" / "table.md"
README = ROOT / "README.md"
START = "<!-- results start: made by tools/results.py, do not edit by hand -->"
END = "<!-- results end -->"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    table_path = Path(argv[0]) if argv else TABLE
    if not table_path.exists():
        print(f"results: {table_path} is missing; run `signoff run signoff/nikread.toml` first",
              file=sys.stderr)
        return 1
    table = table_path.read_text().strip()
    if not table.startswith("| Row |"):
        print(f"results: {table_path} does not start with signoff's table header", file=sys.stderr)
        return 1
    if len(argv) > 1:
        commit = argv[1]
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip() or "unknown"

    text = README.read_text()
    if START not in text or END not in text:
        print("results: README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    block = (f"{START}\n"
             f"Made by `signoff run signoff/nikread.toml` on commit {commit}. The Status column says "
             f"which netlist each figure comes from.\n\n{table}\n{END}")
    README.write_text(head + block + tail)
    print(f"results: README.md table updated from {table_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
