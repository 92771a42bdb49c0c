"""Calibration transient, then response and noise at the locked code, on one mismatch draw.

Icarus cannot start the co-simulated sequencer twice in one ngspice session, so the
transient and the small-signal runs are two decks on signoff's header and netlist.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.thd import MeasureError

KIT = re.compile(r"/libs\.tech/|/sky130_fd_pr/|sky130\.lib\.spice")
INCLUDE = re.compile(r"""^\.inc\w*\s+["']?([^"'\s]+)""", re.I)
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')
VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]@]*)\s*=\s*(\S*)")
TROUBLE = re.compile(r"^\s*(error|fatal)\b|^error:|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"mismatched xspice|can not be reused|\bfailed!|^\s*\w+\s*=\s*failed", re.I)


def deck_lines(path, root, parents=()):
    """The bench with the project's includes read in, and the sequencer's model linked into the run folder."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match and not KIT.search(match[1]):
            other = (path.parent / match[1]).resolve()
            if not other.exists():
                raise MeasureError(f"{path}: include {match[1]} not found")
            if other not in parents:
                lines += deck_lines(other, root, (*parents, path))
        else:
            lines.append(line)
    return lines


def compose(bench, header, netlist, folder, root, extra=()):
    lines = deck_lines(bench, root)
    if not lines or lines[0].startswith("."):
        raise MeasureError(f"{bench} has no title line")

    def link(match):
        target = root / match[2]
        if not target.exists():
            raise MeasureError(f"the co-simulated model {target} is not built; run make rtl")
        place = folder / target.name
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{target.name}{match[3]}"

    body = [COSIM.sub(link, line) for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *extra, *body, ".end", ""])


def figures(text, wanted):
    """The last value printed under each wanted name; a missing or unreadable one is an error."""
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise MeasureError(f"ngspice reported: {trouble[0][:160]}")
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in wanted:
        try:
            values[name] = float(found[name.lower()])
        except KeyError:
            raise MeasureError(f"the run printed no {name}") from None
        except ValueError:
            raise MeasureError(f"the run printed {name} = {found[name.lower()]}, not a number") from None
    return values


def draws(text):
    found = {name: value for name, value in re.findall(r"(?im)^(@m\.\S+\[delvto\])\s*=\s*(\S+)", text)}
    if len(found) < 3:
        raise MeasureError("the run printed fewer than three device draws")
    return found


def signoff_paths():
    """The header, netlist and run folder that signoff gives a command bench."""
    try:
        return tuple(Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; run this through signoff") from None


def simulate(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"Running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {name}; see {folder / (name + '.log')}")
    return text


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
