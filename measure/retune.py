"""Background retune after a reference step, against a fresh calibration at the stepped current.

The slots' deck and the fresh calibration's deck run at once on one mismatch draw, because
Icarus cannot start the co-simulated sequencer twice in one ngspice session.
"""

import argparse
import os
import sys
from pathlib import Path

from measure.decks import compose, draws, figures, signoff_paths, simulate_together
from measure.thd import MeasureError

SLOT_FIGURES = ["code_lock", "code_slots", "slot_moves", "largest_move_lsb", "disturb_mv", "disturb_in_slot_mv",
                "wake_error_pct", "search_wake_error_pct", "slot_charge_pc"]
FRESH_FIGURES = ["fresh_locked", "code_fresh", "limit"]
PARAMETERS = {"step": "SIGNOFF_STEP", "slots": "SIGNOFF_SLOTS"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slots", type=Path, default=Path("benches/retune.sp"))
    parser.add_argument("--fresh", type=Path, default=Path("benches/retune_fresh.sp"))
    args = parser.parse_args(argv)
    try:
        root = Path.cwd()
        header, netlist, folder = signoff_paths()

        # Set the step and the slots of the row after the decks' own, since ngspice keeps the last
        last = [f".param {name}={os.environ[key]}" for name, key in PARAMETERS.items() if key in os.environ]

        # Run the slots and the fresh calibration side by side
        texts = simulate_together({"slots": compose(args.slots, header, netlist, folder, root, last=last),
                                   "fresh": compose(args.fresh, header, netlist, folder, root, last=last)}, folder)
        slots = figures(texts["slots"], SLOT_FIGURES)
        fresh = figures(texts["fresh"], FRESH_FIGURES)
        if draws(texts["slots"]) != draws(texts["fresh"]):
            raise MeasureError("the two decks drew different mismatch")
        if fresh["fresh_locked"] != 1:
            raise MeasureError("the fresh calibration did not lock")

        # Compare the codes
        for name in ("code_lock", "code_slots", "code_fresh"):
            code = {**slots, **fresh}[name]
            if code != int(code) or not 0 <= code <= 63:
                raise MeasureError(f"{name} {code:g} is not a 6-bit code")
        moved = {"fresh_moved_lsb": abs(fresh["code_fresh"] - slots["code_lock"]),
                 "code_error_lsb": abs(slots["code_slots"] - fresh["code_fresh"])}
    except MeasureError as error:
        print(f"retune: {error}", file=sys.stderr)
        return 1

    for name, value in {**slots, **fresh, **moved}.items():
        print(f"{name} = {value:.6g}")
    print("Both decks drew the same mismatch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
