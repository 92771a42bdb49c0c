"""Wall time of each bench run that signoff left, and the longest of them."""

import argparse
import sys
from pathlib import Path

from measure.thd import MeasureError


def durations(folder):
    """{bench/point: seconds}, from the first and last file that each run folder holds."""
    found = {}
    for point in sorted(Path(folder).glob("spec/*/*")):
        times = [path.stat().st_mtime for path in point.iterdir() if path.is_file() and not path.is_symlink()]
        if len(times) < 2:
            raise MeasureError(f"{point} holds too few files to time")
        found[f"{point.parent.name}/{point.name}"] = max(times) - min(times)
    if not found:
        raise MeasureError(f"{folder} holds no bench runs")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff's output folders, such as build/signoff/cobtune")
    args = parser.parse_args(argv)
    try:
        runs = {}
        for folder in args.folders:
            runs |= {f"{Path(folder).name}:{name}": seconds for name, seconds in durations(folder).items()}
    except MeasureError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    longest = max(runs, key=runs.get)
    print(f"Bench runs: {len(runs)}, {sum(runs.values()) / 60:.1f} CPU minutes in all")
    print(f"Longest run: {longest}, {runs[longest]:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
