"""Calibration transient, then response and noise at the locked code, on one mismatch draw.

Icarus cannot start the co-simulated sequencer twice in one ngspice session, so the
transient and the small-signal runs are two decks on signoff's header and netlist.
"""

import argparse
import sys
from pathlib import Path

from measure.decks import compose, draws, figures, signoff_paths, simulate
from measure.thd import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transient", type=Path, default=Path("benches/calibrated.sp"))
    parser.add_argument("--response", type=Path, default=Path("benches/response.sp"))
    parser.add_argument("--input-cm", type=float, nargs="*", default=[], metavar="VOLTS",
                        help="more response runs at the locked code at these input common modes")
    args = parser.parse_args(argv)
    try:
        root = Path.cwd()
        header, netlist, folder = signoff_paths()

        # Calibrate
        text = simulate(compose(args.transient, header, netlist, folder, root), folder, "transient")
        locked = figures(text, ["lock_us", "code", "limit", "release_mv", "replica_f0_khz", "replica_code"])
        code = locked["code"]
        if code != int(code) or not 0 <= code <= 63:
            raise MeasureError(f"the locked code {code} is not a 6-bit code")
        first = draws(text)

        # Respond at the held code
        held = [f".param held={int(code)}"]
        text = simulate(compose(args.response, header, netlist, folder, root, [*held, ".param vicm=0.9"]), folder, "response")
        response = figures(text, ["held_code", "offset_mv", "f0_khz", "gain_f0_db", "peaking_db", "atten_clock_db", "noise_uvrms"])
        if response["held_code"] != code:
            raise MeasureError(f"the response deck held code {response['held_code']:g}, not {code:g}")
        if draws(text) != first:
            raise MeasureError("the two decks drew different mismatch")

        # Respond at other input common modes
        for volts in args.input_cm:
            name = f"cm{round(volts * 1000)}"
            text = simulate(compose(args.response, header, netlist, folder, root, [*held, f".param vicm={volts}"]),
                            folder, f"response_{name}")
            shifted = figures(text, ["f0_khz", "gain_f0_db"])
            response[f"f0_khz_{name}"] = shifted["f0_khz"]
            response[f"gain_f0_db_{name}"] = shifted["gain_f0_db"]
    except MeasureError as error:
        print(f"calibrated: {error}", file=sys.stderr)
        return 1

    for name, value in {**locked, **response}.items():
        print(f"{name} = {value:.6g}")
    print("Both decks drew the same mismatch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
