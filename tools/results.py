#!/usr/bin/env python3
"""README results table"""

# Copies signoff's results table (build/signoff/nikread/spec/table.md, left by `signoff run`)
# into README.md between the results markers, with the run that made it.

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "signoff" / "nikread" / "spec" / "table.md"
README = ROOT / "README.md"
START = "<!-- results start: made by tools/results.py, do not edit by hand -->"
END = "<!-- results end -->"


def main():
    if not TABLE.exists():
        print(f"results: {TABLE} is missing; run `signoff run signoff/nikread.toml` first",
              file=sys.stderr)
        return 1
    table = TABLE.read_text().strip()
    if not table.startswith("| Row |"):
        print(f"results: {TABLE} does not start with signoff's table header", file=sys.stderr)
        return 1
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
    print(f"results: README.md table updated from {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
