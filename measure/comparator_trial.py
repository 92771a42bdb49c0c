"""Trip point of the comparator in a calibration trial, after a trial over and one under the threshold.

The sequencer's edges come from the constants of its RTL, as PWL sources into the kit's buffers.
Each run holds two rigs, one per preceding trial, and a bisection over the second trial's ramp
finds where each rig's call turns fast.
"""

import argparse
import re
import sys
from pathlib import Path

from measure.decks import compose, figures, signoff_paths, simulate
from measure.thd import MeasureError

CYCLE = 62.5e-9
EDGE_DELAY = 0.3e-9
EDGE = 0.2e-9
WAKE = 0.3e-6
CASES = {"over": 1.15, "under": 0.85}
CONSTANTS = ("AZ_END", "PHASE_A_START", "PARK_CYCLE", "PHASE_B_START", "HOLD_START", "TRIAL_CYCLES")


def sequencer(rtl):
    """The trial's cycle counts, read from the sequencer's localparams."""
    text = rtl.read_text()
    found = dict(re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text))
    missing = [name for name in CONSTANTS if name not in found]
    if missing:
        raise MeasureError(f"{rtl} has no {', '.join(missing)}")
    return {name: int(found[name]) for name in CONSTANTS}


def levels(timing, cycle):
    """Window controls during one cycle of a trial, as the sequencer registers them."""
    return {
        "az": cycle < timing["AZ_END"],
        "rst": cycle < timing["PHASE_A_START"],
        "hold": cycle < timing["PHASE_A_START"] or cycle == timing["PARK_CYCLE"] or cycle >= timing["HOLD_START"],
        "ina": timing["PHASE_A_START"] <= cycle < timing["PARK_CYCLE"],
        "inb": timing["PHASE_B_START"] <= cycle < timing["HOLD_START"],
        "chop": cycle >= timing["PHASE_B_START"],
        "strobe": cycle == timing["TRIAL_CYCLES"] - 1,
    }


PARKED = {"az": True, "rst": True, "hold": True, "ina": False, "inb": False, "chop": False, "strobe": False}


def logic(timing, trials=2):
    """control_logic with the replica's controls as PWL sources for a wake and some trials."""
    length = timing["TRIAL_CYCLES"]
    states = [PARKED] + [levels(timing, cycle) for _ in range(trials) for cycle in range(length)] + [PARKED]
    lines = [".subckt control_logic clk en pd retune cmp",
             "+ a_main0 a_main1 a_main2 a_main3 a_main4 a_main5",
             "+ a_rep0 a_rep1 a_rep2 a_rep3 a_rep4 a_rep5",
             "+ a_az a_rst a_hold a_ina a_inb a_chop a_strobe a_lock a_limit a_sleep",
             "+ vccd vssd"]
    for name in [f"a_main{bit}" for bit in range(6)] + [f"a_rep{bit}" for bit in range(5)] + ["a_lock", "a_limit", "a_sleep"]:
        lines.append(f"v{name} {name} vssd 0")
    lines.append("va_rep5 a_rep5 vssd {vccd}")
    for name in PARKED:
        points = [(0.0, states[0][name])]
        for index in range(1, len(states)):
            if states[index][name] != states[index - 1][name]:
                edge = WAKE + (index - 1) * CYCLE + EDGE_DELAY
                points += [(edge, states[index - 1][name]), (edge + EDGE, states[index][name])]
        pairs = " ".join(f"{time:.4e} {{{'vccd' if high else '0'}}}" for time, high in points)
        lines.append(f"va_{name} a_{name} vssd pwl({pairs})")
    lines.append(".ends control_logic")
    return lines


def run(deck, header, netlist, folder, root, timing, second, vth, name, check_first=True):
    length = timing["TRIAL_CYCLES"]
    trial = length * CYCLE
    extra = logic(timing) + [
        f".param vth={vth:.6e} second_over={second['over']:.6f} second_under={second['under']:.6f}",
        f".param tsecond={WAKE + trial:.6e} tfirst={WAKE + trial - 1e-9:.6e}",
        f".param tdecide={WAKE + 2 * trial - 1e-9:.6e} tend={WAKE + 2 * trial + 0.1e-6:.6e}",
    ]
    text = simulate(compose(deck, header, netlist, folder, root, extra), folder, name)
    wanted = [f"{case}_{figure}" for case in CASES for figure in
              ("replica_mv", "threshold_mv", "first_fast", "second_fast")]
    values = figures(text, wanted)
    for case, ratio in CASES.items():
        if check_first and bool(values[f"{case}_first_fast"]) != (ratio > 1):
            raise MeasureError(f"the trial {round(100 * (ratio - 1)):+d}% from the threshold was called the wrong way")
    return {case: (values[f"{case}_replica_mv"] / values[f"{case}_threshold_mv"],
                   bool(values[f"{case}_second_fast"]), values[f"{case}_threshold_mv"]) for case in CASES}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, default=Path("benches/comparator_trial.sp"))
    parser.add_argument("--rtl", type=Path, default=Path("rtl/cobtune_fsm.sv"))
    parser.add_argument("--az-end", type=int, help="end the auto-zero on this cycle in place of the RTL's")
    parser.add_argument("--steps", type=int, default=7, help="bisection steps after the bracket")
    parser.add_argument("--span", type=float, default=0.06, help="half-width of the first bracket, as a ratio")
    parser.add_argument("--threshold", type=float, default=60.0, help="first guess of the threshold, mV")
    args = parser.parse_args(argv)
    try:
        root = Path.cwd()
        header, netlist, folder = signoff_paths()
        timing = sequencer(args.rtl)
        if args.az_end is not None:
            timing["AZ_END"] = args.az_end
        print(f"Sequencer: auto-zero ends on cycle {timing['AZ_END']}, the short on {timing['PHASE_A_START']}",
              flush=True)

        # Read the threshold with a ramp of the usual size
        # The first trials run from the guess, which lies up to 15% from the threshold at the corners, so their
        # calls are checked only in the runs that follow.
        first = run(args.deck, header, netlist, folder, root, timing, dict.fromkeys(CASES, 1.0),
                    args.threshold * 1e-3, "threshold", check_first=False)
        vth = first["over"][2] * 1e-3
        print(f"Threshold {vth * 1e3:.3f} mV", flush=True)

        # Bracket each rig's trip point
        # The search runs over the ramp's target, and the figure is read from the measured replica
        # and threshold at the strobe, which sit a fraction of a percent from the target.
        target = {case: [1 - args.span, 1 + args.span] for case in CASES}
        measured = {case: [0.0, 0.0] for case in CASES}
        for side in (0, 1):
            result = run(args.deck, header, netlist, folder, root, timing,
                         {case: target[case][side] for case in CASES}, vth, f"bracket{side}")
            for case in CASES:
                ratio, fast, _ = result[case]
                if fast != bool(side):
                    raise MeasureError(f"after the trial {case} the threshold, the call at {100 * (ratio - 1):+.2f}% "
                                       f"was {'fast' if fast else 'slow'}, so the trip point lies beyond it")
                measured[case][side] = ratio

        # Halve the brackets together
        for step in range(args.steps):
            middle = {case: sum(target[case]) / 2 for case in CASES}
            result = run(args.deck, header, netlist, folder, root, timing, middle, vth, f"step{step}")
            for case in CASES:
                ratio, fast, _ = result[case]
                target[case][int(fast)] = middle[case]
                measured[case][int(fast)] = ratio
            print(f"Step {step}: " + ", ".join(
                f"{case} {100 * (measured[case][0] - 1):+.3f} to {100 * (measured[case][1] - 1):+.3f}%"
                for case in CASES), flush=True)
    except MeasureError as error:
        print(f"comparator_trial: {error}", file=sys.stderr)
        return 1

    trips = {case: 100 * ((measured[case][0] + measured[case][1]) / 2 - 1) for case in CASES}
    worse = max(trips.values(), key=abs)
    print(f"threshold_mv = {vth * 1e3:.6g}")
    for case, trip in trips.items():
        print(f"trip_after_{case}_pct = {trip:.4f}")
    print(f"trip_error_pct = {worse:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
