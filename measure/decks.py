"""Decks on signoff's header and netlist: composed with the project's includes, run and read."""

import os
import re
import subprocess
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


def compose(bench, header, netlist, folder, root, extra=(), last=()):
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
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *extra, *body, *last, ".end", ""])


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
    return simulate_together({name: deck}, folder)[name]


def simulate_together(named, folder):
    """Run the decks at once, one ngspice each, and return each one's output under its name.

    Each stream goes to a file of its own, because ngspice's notes on stderr would otherwise land inside
    the values printed on stdout, and a full pipe would stall a run until the one before it ends.
    """
    runs = {}
    for name, deck in named.items():
        (folder / f"{name}.sp").write_text(deck)
        print(f"Running {name}", flush=True)
        with open(folder / f"{name}.stdout", "w") as out, open(folder / f"{name}.stderr", "w") as err:
            runs[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=err)
    texts, failed = {}, []
    for name, run in runs.items():
        run.wait()
        streams = [folder / f"{name}.{stream}" for stream in ("stdout", "stderr")]
        texts[name] = "".join(path.read_text(errors="replace") for path in streams)
        for path in streams:
            path.unlink()
        (folder / f"{name}.log").write_text(texts[name])
        if run.returncode != 0:
            failed.append(f"ngspice exited with {run.returncode} on {name}; see {folder / (name + '.log')}")
    if failed:
        raise MeasureError(failed[0])
    return texts
