"""Figures from the OpenROAD flow's metrics"""

import json
import math
import sys
from pathlib import Path

# figure name, metrics file, key
FIGURES = (
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
)


class MetricsError(ValueError):
    """Metrics that cannot give a figure."""


def read_figures(folder):
    folder = Path(folder)
    cache = {}
    figures = {}
    for name, filename, key in FIGURES:
        if filename not in cache:
            try:
                cache[filename] = json.loads((folder / filename).read_text())
            except (OSError, ValueError) as error:
                raise MetricsError(f"{folder / filename}: {error}") from error
        metrics = cache[filename]
        if key not in metrics:
            raise MetricsError(f"{folder / filename}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MetricsError(f"{folder / filename}: {key} is {value!r}, not a number")
        figures[name] = value
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nikread.flow_metrics LOG_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = read_figures(argv[0])
    except MetricsError as error:
        print(f"flow_metrics: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
