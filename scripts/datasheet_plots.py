"""Datasheet curves from one sign-off run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow", "fast", "slow_hot")
SIZE = (6.0, 3.6)

# Enable of the wake deck, and the slots of the retune deck at tt (benches/wake.sp, benches/retune.sp)
ENABLE_S = 8e-6
SLOTS_S = (17.5e-6, 43.5e-6)

# Middle of a clock cycle, whose rising edges fall at 20 ns plus whole periods of 62.5 ns
CYCLE_MIDDLE_S = 51.25e-9


def load(path, columns):
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run the sign-off first")
    table = np.loadtxt(path, ndmin=2, delimiter="," if path.suffix == ".csv" else None,
                       skiprows=1 if path.suffix == ".csv" else 0)
    if table.shape[1] < columns:
        raise ValueError(f"{path} has {table.shape[1]} columns, not {columns}")
    return table


def label(axis, x, y, title, legend=True):
    axis.set_xlabel(x)
    axis.set_ylabel(y)
    axis.set_title(title)
    if legend:
        axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)


def save(figure, target, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)
    print(f"Wrote {target}")


def response(spec, out, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = load(spec / "calibrated" / corner / "response_ac.txt", 3)
        axis.semilogx(table[:, 0], table[:, 1] - table[0, 1], label=corner)
    axis.axhline(-3, color="0.6", linewidth=0.6)
    axis.axvline(250e3, color="0.6", linewidth=0.6)
    axis.axvline(16e6, color="0.6", linewidth=0.6, linestyle=":")
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-90, 3)
    label(axis, "frequency, Hz", "gain re DC, dB", "Response at the locked code, clock dotted")
    save(figure, out / "datasheet_response.png", run)


def sweep(spec, out, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = load(spec / "sweep" / corner / "f0_per_code.csv", 2)
        axis.plot(table[:, 0], table[:, 1], label=corner)
    axis.axhspan(237.5, 262.5, color="0.9")
    label(axis, "code", "model f0, kHz", "f0 against code, real-number model")
    save(figure, out / "datasheet_sweep.png", run)


def wake(spec, out, run):
    table = load(spec / "wake" / "tt" / "wake_out.txt", 3)
    figure, axis = plt.subplots(figsize=SIZE)
    time_us = (table[:, 0] - ENABLE_S) * 1e6
    axis.plot(time_us, table[:, 1] * 1e3, label="output, mV")
    axis.plot(time_us, table[:, 2] / table[:, 2].max() * 100, label="lock (high = 100)")
    axis.set_xlim(-2, 20)
    axis.set_ylim(-20, 120)
    label(axis, "time from enable, us", "mV", "Wake-up at tt, 100 mV differential in")
    save(figure, out / "datasheet_wake.png", run)


def retune(spec, out, run):
    table = load(spec / "tt" / "retune_out.txt", 3)
    table = table[(table[:, 0] >= SLOTS_S[0] - 0.5e-6) & (table[:, 0] <= SLOTS_S[1])]
    figure, axis = plt.subplots(figsize=SIZE)
    time_us = table[:, 0] * 1e6
    axis.plot(time_us, table[:, 1] - table[0, 1], label="output change, mV")

    # Read the code in the middle of each clock cycle, away from its bits' switching edges
    first = np.ceil((table[0, 0] - CYCLE_MIDDLE_S) / 62.5e-9) * 62.5e-9 + CYCLE_MIDDLE_S
    middle = np.arange(first, table[-1, 0], 62.5e-9)
    code = np.round(np.interp(middle, table[:, 0], table[:, 2]))
    axis.step(middle * 1e6, code - code[0], where="post", label="held code change")
    axis.set_ylim(-3, 1)
    label(axis, "time, us", "mV or LSB", "Background retune at tt after a 7.2% reference step")
    save(figure, out / "datasheet_retune.png", run)


def spectrum(spec, out, run):
    table = load(spec / "thd" / "tt" / "thd_out.txt", 2)
    start, frequency, periods = 24e-6, 50e3, 2
    inside = (table[:, 0] >= start) & (table[:, 0] < start + periods / frequency)
    value = table[inside, 1]
    window = np.hanning(len(value))
    amplitude = np.abs(np.fft.rfft(value * window)) / (window.sum() / 2)
    step = np.median(np.diff(table[inside, 0]))
    bins = np.fft.rfftfreq(len(value), step)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(bins / 1e3, 20 * np.log10(np.maximum(amplitude / amplitude.max(), 1e-12)))
    axis.set_xlim(0, 550)
    axis.set_ylim(-120, 5)
    label(axis, "frequency, kHz", "dBc", "Output spectrum at tt, 100 mVpp at 50 kHz", legend=False)
    save(figure, out / "datasheet_thd.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a run, e.g. build/signoff/cobtune/spec")
    parser.add_argument("--retune", type=Path, default=Path("build/signoff/retune/spec/retune"),
                        help="the retune bench's folder of the same run")
    parser.add_argument("--run", required=True, help="the run's name, printed on every plot")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        for plot in (response, sweep, wake, spectrum):
            plot(args.spec, args.out, args.run)
        retune(args.retune, args.out, args.run)
    except (FileNotFoundError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
