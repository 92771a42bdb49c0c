"""Calibration with an offset at the replica's input."""

import argparse
import re
import sys
from pathlib import Path

from measure.decks import compose, draws, figures, signoff_paths, simulate
from measure.thd import MeasureError

REPLICA = re.compile(r"^(Xreplica\s+)rip(\s.*)$", re.I | re.M)
OFFSETS_MV = {"no_offset": 0, "plus_2mv": 2, "minus_2mv": -2}


def with_offset(deck, offset_mv):
    """The deck with a source of offset_mv between the input chopper's rip and the replica's first port."""
    found = REPLICA.findall(deck)
    if len(found) != 1:
        raise MeasureError(f"the replica line 'Xreplica rip ...' is in the deck {len(found)} times, not once")
    source = f"Vreplicaoffset ripoffset rip dc {offset_mv}m"
    return REPLICA.sub(lambda match: f"{source}\n{match[1]}ripoffset{match[2]}", deck)


def largest_shift_pct(f0_khz, reference):
    return max(abs(value - f0_khz[reference]) / f0_khz[reference] * 100 for value in f0_khz.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transient", type=Path, default=Path("benches/calibrated.sp"))
    parser.add_argument("--response", type=Path, default=Path("benches/response.sp"))
    args = parser.parse_args(argv)
    try:
        root = Path.cwd()
        header, netlist, folder = signoff_paths()

        # Patch every deck before the first run
        transient = compose(args.transient, header, netlist, folder, root)
        decks = {name: with_offset(transient, offset) for name, offset in OFFSETS_MV.items()}

        # Calibrate at each offset
        codes, replica_f0_khz, first = {}, {}, None
        for name, deck in decks.items():
            text = simulate(deck, folder, f"transient_{name}")
            locked = figures(text, ["lock_us", "code", "replica_f0_khz"])
            code = locked["code"]
            if code != int(code) or not 0 <= code <= 63:
                raise MeasureError(f"the locked code {code} at {name} is not a 6-bit code")
            codes[name] = int(code)
            replica_f0_khz[name] = locked["replica_f0_khz"]
            drawn = draws(text)
            first = first or drawn
            if drawn != first:
                raise MeasureError(f"the run at {name} drew other mismatch than the first")

        # Respond once a code
        # The replica is idle at a held code, so the response deck runs without the offset.
        f0_at_code = {}
        for code in sorted(set(codes.values())):
            held = [f".param held={code}", ".param vicm=0.9"]
            text = simulate(compose(args.response, header, netlist, folder, root, held), folder, f"response_code{code}")
            response = figures(text, ["held_code", "f0_khz"])
            if response["held_code"] != code:
                raise MeasureError(f"the response deck held code {response['held_code']:g}, not {code}")
            if draws(text) != first:
                raise MeasureError("the response deck drew other mismatch than the calibration")
            f0_at_code[code] = response["f0_khz"]
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    f0_khz = {name: f0_at_code[code] for name, code in codes.items()}
    for name in OFFSETS_MV:
        print(f"code_{name} = {codes[name]}")
        print(f"replica_f0_{name}_khz = {replica_f0_khz[name]:.6g}")
        print(f"f0_{name}_khz = {f0_khz[name]:.6g}")
    print(f"f0_shift_pct = {largest_shift_pct(f0_khz, 'no_offset'):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
