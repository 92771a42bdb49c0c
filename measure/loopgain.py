"""Phase margin of broken feedback loops, and the lowest of them."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure.thd import MeasureError, read_columns

NO_CROSSING_DEG = -180.0


def phase_margin(frequency, loop):
    """Margin, unity crossing and a remark for T, positive at low frequency for negative feedback."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency column does not rise")
    if frequency[0] <= 0:
        raise MeasureError("the frequency column does not start above zero")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # Measure a wrong-sign loop from -180 degrees down, so that its margin comes out near 0 or below.
    if phase[0] > 90:
        phase = phase - 360
    remark = ""
    if phase[0] < -90:
        remark = f"the loop starts at {phase[0]:.0f} degrees, so its sign is wrong as written"

    # Give a latched loop -180 degrees
    if magnitude[0] <= 1:
        return NO_CROSSING_DEG, None, f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, not above 1"
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        return NO_CROSSING_DEG, None, f"the loop gain is still {magnitude[-1]:.3g} at the highest frequency"

    # Interpolate the first crossing
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(max(magnitude[k], 1e-300))
    share = (0 - y0) / (y1 - y0)
    crossing = math.exp(x0 + share * (x1 - x0))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + angle, crossing, remark


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("loops", nargs="+", help="names; each reads loop_NAME.txt of frequency, real and imaginary T")
    args = parser.parse_args(argv)
    margins = {}
    try:
        for name in args.loops:
            table = read_columns(Path(args.folder) / f"loop_{name}.txt", 3)
            margin, crossing, remark = phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])
            margins[name] = margin
            print(f"{name}_pm_deg = {margin:.2f}")
            if crossing is not None:
                print(f"{name}_ugf_mhz = {crossing / 1e6:.4g}")
            if remark:
                print(f"Loop {name}: {remark}")
    except MeasureError as error:
        print(f"loopgain: {name}: {error}", file=sys.stderr)
        return 1
    worst = min(margins, key=margins.get)
    print(f"phase_margin_deg = {margins[worst]:.2f}")
    print(f"Lowest margin in loop {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
