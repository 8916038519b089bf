# ==============================================================================
# vco_post.py  Figures of the VCO band and tuning bench
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from noatun import vcomeasure as measure


def main():
    try:
        measure.print_figures(measure.bench_figures(measure.run_folder()))
    except measure.MeasureError as error:
        print(f"vco_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
