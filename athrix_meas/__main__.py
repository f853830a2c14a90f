import argparse
import math
import os
import sys
from pathlib import Path

from .benches import BENCHES
from .errors import MeasureError


def _format(value):
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise MeasureError(f"figure is {value}")
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athrix_meas", description="Measure the traces of one bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("SIGNOFF_DIR is not set")
    if args.vdd is None or args.vdd <= 0:
        parser.error("no positive supply given, use --vdd or SIGNOFF_VDD")

    # figures are printed as they are found to keep the ones before a failure
    try:
        for name, value in BENCHES[args.bench](Path(folder), args.vdd):
            print(f"{name} = {_format(value)}", flush=True)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
