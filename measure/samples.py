"""Mean, sigma and range of figures over the mismatch samples of one bench run."""

import argparse
import math
import re
import sys
from pathlib import Path

from measure.thd import MeasureError

LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def sample_figures(folder, bench, names):
    """{name: [value of each sample]}, read from the command log of every sample's run folder."""
    runs = sorted(Path(folder).glob(f"spec/{bench}/*_sample_*/command.log"))
    if not runs:
        raise MeasureError(f"{folder} holds no mismatch samples of bench {bench}")
    found = {name: [] for name in names}
    for log in runs:
        last = {}
        for line in log.read_text().splitlines():
            match = LINE.match(line.strip())
            if match and match[1] in found:
                try:
                    last[match[1]] = float(match[2])
                except ValueError:
                    raise MeasureError(f"{log}: {match[1]} is not a number: {match[2]}") from None
        missing = [name for name in names if name not in last]
        if missing:
            raise MeasureError(f"{log} prints no {', '.join(missing)}")
        for name in names:
            found[name].append(last[name])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff's output folder of the run, such as build/mismatch")
    parser.add_argument("names", nargs="+", help="figures to summarise, such as f0_khz offset_mv")
    parser.add_argument("--bench", default="calibrated")
    args = parser.parse_args(argv)
    try:
        found = sample_figures(args.folder, args.bench, args.names)
    except MeasureError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        count = len(values)
        mean = sum(values) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
        print(f"{name}: {count} samples, mean {mean:.4g}, sigma {sigma:.4g}, {min(values):.4g} to {max(values):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
