"""Phase margin of broken feedback loops, and the lowest of them."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure.thd import MeasureError, read_columns


def phase_margin(frequency, loop):
    """loop is the return ratio T, positive at low frequency for negative feedback."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency column does not rise")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop starts at {phase[0]:.0f} degrees, so it is not a negative feedback loop as written")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")

    # Find the first unity crossing
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls to 1 in the swept range")
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = (0 - y0) / (y1 - y0)
    crossing = math.exp(x0 + share * (x1 - x0))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + angle, crossing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("loops", nargs="+", help="names; each reads loop_NAME.txt of frequency, real and imaginary T")
    args = parser.parse_args(argv)
    margins = {}
    try:
        for name in args.loops:
            table = read_columns(Path(args.folder) / f"loop_{name}.txt", 3)
            margin, crossing = phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])
            margins[name] = margin
            print(f"{name}_pm_deg = {margin:.2f}")
            print(f"{name}_ugf_mhz = {crossing / 1e6:.4g}")
    except MeasureError as error:
        print(f"loopgain: {name}: {error}", file=sys.stderr)
        return 1
    worst = min(margins, key=margins.get)
    print(f"phase_margin_deg = {margins[worst]:.2f}")
    print(f"Lowest margin in loop {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
