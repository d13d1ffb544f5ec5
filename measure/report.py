# ---------------------------------------------------------------------------
# report.py  figure printing for bench post scripts
# ---------------------------------------------------------------------------
import sys

from measure.raw import MeasureError


def run(main):
    """Run a post script's main, printing 'name = value' lines, and exit non-zero on any failure."""
    try:
        figures = main(sys.argv[1:])
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
