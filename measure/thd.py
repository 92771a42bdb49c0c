"""Total harmonic distortion of a sampled sine over whole periods."""

import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != count:
        raise MeasureError(f"{path} has {table.shape[1]} columns in {table.shape[0]} rows, not {count} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return table


def thd_dbc(time, value, frequency, start, periods, harmonics=10):
    if frequency <= 0 or periods < 1:
        raise MeasureError("the frequency and the number of periods must be positive")

    # Keep whole periods after settling
    stop = start + periods / frequency
    step = np.diff(time)
    if np.any(step <= 0):
        raise MeasureError("the time column does not rise")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record ({time[0]:g} to {time[-1]:g} s) does not hold the window {start:g} to {stop:g} s")
    inside = (time >= start) & (time < stop - 0.5 * np.median(step))
    t, v = time[inside], value[inside]
    if len(t) < 8 * harmonics * periods:
        raise MeasureError(f"only {len(t)} samples in the window, too few for {harmonics} harmonics")
    if np.ptp(np.diff(t)) > 1e-3 * np.median(np.diff(t)):
        raise MeasureError("the samples are not evenly spaced; linearize the record first")

    # Project on each harmonic
    amplitude = []
    for order in range(1, harmonics + 1):
        phase = 2 * math.pi * order * frequency * t
        amplitude.append(2 * abs(np.mean(v * np.exp(-1j * phase))))
    if amplitude[0] <= 0:
        raise MeasureError("the fundamental is zero")
    distortion = math.sqrt(sum(a * a for a in amplitude[1:]))
    return 20 * math.log10(max(distortion, 1e-300) / amplitude[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="two columns: time and the differential output")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--name", default="thd_dbc")
    args = parser.parse_args(argv)
    try:
        table = read_columns(args.record, 2)
        result = thd_dbc(table[:, 0], table[:, 1], args.freq, args.start, args.periods)
    except MeasureError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
