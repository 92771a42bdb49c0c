"""The real-number model at one corner: its block figures from simulation, its code sweep and its calibration."""

import argparse
import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

from measure import decks
from measure.thd import MeasureError

TABLES = ("gm_main", "gm_fb", "gm_damp", "lag_main", "lag_fb", "lag_damp", "g_main", "g_fb", "g_damp", "gm_rep", "g_rep")
SCALARS = ("c_node1", "c_node2", "c_rep", "c_swap", "c_ramp", "v_step", "v_drive")
NODE_CODE = 32
NODE_HZ = 250e3
FIGURE = re.compile(r"^figure (\w+) (\d+) (\S+)\s*$")
MODEL = ["rtl/model/cobtune_model.sv"]


def figure_lines(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[3])
            except ValueError:
                raise MeasureError(f"unreadable figure: {line.strip()}") from None
            found[(match[1], int(match[2]))] = value
    return found


def block_figures(text):
    """Every table at all 64 codes and every scalar, from the block decks' logs; a gap is an error."""
    found = figure_lines(text)
    missing = [f"{name} {code}" for name in TABLES for code in range(64) if (name, code) not in found]
    missing += [name for name in SCALARS if (name, 0) not in found]
    if missing:
        raise MeasureError(f"the block deck printed no {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    bad = [f"{name} {code}" for (name, code), value in found.items() if not value > 0 and not name.startswith("lag")]
    if bad:
        raise MeasureError(f"figures that are not positive: {', '.join(bad[:4])}")
    return found


def node_capacitances(found):
    """C1 and C2 a side from each node's current balance at 250 kHz in the driven filter, at code 32.

    Node 1: jw C1 v1 + g1 v1 = gm_in e^-jw tau vin - gm_fb e^-jw tau_fb v2, with vin = 1.
    Node 2: jw C2 v2 + (g2 + gm_q e^-jw tau_q) v2 = gm_2 e^-jw tau v1. Conductances fall out of the imaginary part.
    """
    try:
        v1 = complex(found[("v1_re", 0)], found[("v1_im", 0)])
        v2 = complex(found[("v2_re", 0)], found[("v2_im", 0)])
    except KeyError as missing:
        raise MeasureError(f"the node deck printed no {missing.args[0][0]}") from None
    if v1 == 0 or v2 == 0:
        raise MeasureError("a filter node has no response at 250 kHz")
    w = 2 * math.pi * NODE_HZ
    code = NODE_CODE

    def delayed(name, lag):
        return found[(name, code)] * cmath.exp(-1j * found[(lag, code)])

    c1 = ((delayed("gm_main", "lag_main") - delayed("gm_fb", "lag_fb") * v2) / v1).imag / w
    c2 = (delayed("gm_main", "lag_main") * v1 / v2 - delayed("gm_damp", "lag_damp")).imag / w
    if not (c1 > 0 and c2 > 0):
        raise MeasureError(f"node capacitances of {c1:.3g} and {c2:.3g} F are not positive")
    return c1, c2


def ramp_capacitance(found):
    """The replica's capacitance a side over a trial's range, from a constant current into its nodes.

    With the inputs parked, C dv/dt = 2 i - g v for the difference v, so v(T) = (2 i / g)(1 - exp(-g T / C)),
    with g the replica's output conductance at the ramp's code.
    """
    try:
        volts, amps, seconds = found[("ramp_v", 0)], found[("ramp_i", 0)], found[("ramp_t", 0)]
    except KeyError as missing:
        raise MeasureError(f"the charge deck printed no {missing.args[0][0]}") from None
    g = found[("g_rep", NODE_CODE)]
    if not (volts > 0 and g * volts < 2 * amps):
        raise MeasureError(f"a ramp of {volts:.4g} V from {amps:.3g} A is not a charge ramp")
    return -g * seconds / math.log(1 - g * volts / (2 * amps))


def write_params(found, path):
    lines = [f"{name} {code} {value:.9e}" for (name, code), value in sorted(found.items())]
    path.write_text("\n".join(lines) + "\n")


def reversals(f0):
    """Codes whose f0 is not above the f0 of the code below."""
    return [code for code in range(1, len(f0)) if not f0[code] > f0[code - 1]]


def run_model(sources, top, params, folder, name, plusargs=()):
    """Build one model testbench in the run folder and run it; its log is returned."""
    image = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed on {top}: {build.stderr.strip()[:300]}")
    print(f"Running {name}", flush=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}", *plusargs], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise MeasureError(f"{name} failed: {text.strip()[-300:]}")
    return text


def sweep_f0(text):
    f0 = {}
    for line in text.splitlines():
        match = re.match(r"^f0 (\d+) (\S+)$", line.strip())
        if match:
            f0[int(match[1])] = float(match[2])
    if sorted(f0) != list(range(64)):
        raise MeasureError("the model sweep printed f0 for fewer than 64 codes")
    return [f0[code] for code in range(64)]


def model_lock(text):
    code = re.search(r"^model_code (\d+)$", text, re.M)
    f0 = re.search(r"^model_f0 (\S+)$", text, re.M)
    if not code or not f0:
        raise MeasureError("the model calibration printed no code or f0")
    return int(code[1]), float(f0[1])


def noise_log(text, positions, wakes):
    """The noiseless lock, the gm scales that bound it and each position's wake-ups from one seed; a gap is an error."""
    quiet = re.findall(r"^quiet (\d+) (\S+)$", text, re.M)
    bounds = re.findall(r"^bounds (\S+) (\S+)$", text, re.M)
    steps = re.findall(r"^position (\d+) (\S+) (\S+) (\d+) (\S+)$", text, re.M)
    found = re.findall(r"^wake (\d+) (\d+) (\d+) (\S+)$", text, re.M)
    if len(quiet) != 1 or len(bounds) != 1:
        raise MeasureError(f"the noise record printed {len(quiet)} quiet and {len(bounds)} bounds lines, not one each")
    if [int(row[0]) for row in steps] != list(range(positions)):
        raise MeasureError(f"the noise record printed {len(steps)} of {positions} positions")
    order = [(position, wake) for position in range(positions) for wake in range(wakes)]
    if [(int(position), int(wake)) for position, wake, _, _ in found] != order:
        raise MeasureError(f"the noise record printed {len(found)} of {positions * wakes} wake-ups")
    try:
        quiet_code, quiet_f0 = int(quiet[0][0]), float(quiet[0][1])
        fast, slow = float(bounds[0][0]), float(bounds[0][1])
        rows = [{"fraction": float(fraction), "scale": float(scale), "quiet_code": int(code), "quiet_f0": float(f0),
                 "wakes": []} for _, fraction, scale, code, f0 in steps]
        for position, _, code, f0 in found:
            rows[int(position)]["wakes"].append((int(code), float(f0)))
    except ValueError:
        raise MeasureError("the noise record printed an unreadable number") from None
    codes = [quiet_code] + [row["quiet_code"] for row in rows] + [code for row in rows for code, _ in row["wakes"]]
    values = [quiet_f0, fast, slow] + [row["quiet_f0"] for row in rows] + [f0 for row in rows for _, f0 in row["wakes"]]
    if not all(0 <= code <= 63 for code in codes) or not all(value > 0 for value in values):
        raise MeasureError("the noise record printed a code or a figure out of range")
    if not fast > 1 > slow:
        raise MeasureError(f"the gm scales {fast:.6g} and {slow:.6g} do not bound the loaded tables")
    off = [position for position, row in enumerate(rows) if row["quiet_code"] != quiet_code]
    if off:
        raise MeasureError(f"position {off[0]} locks at code {rows[off[0]]['quiet_code']} without noise, "
                           f"not at the quiet code {quiet_code}")
    return {"quiet_code": quiet_code, "quiet_f0": quiet_f0, "fast": fast, "slow": slow, "positions": rows}


def middle_positions(count):
    """The one or two positions nearest the middle of the code."""
    return [count // 2] if count % 2 else [count // 2 - 1, count // 2]


def position_counts(row, low_hz=245e3, high_hz=255e3, target_hz=250e3):
    """Codes off the noiseless lock, f0 outside the band and the worst signed f0 error of one position."""
    codes = [code for code, _ in row["wakes"]]
    f0 = [value for _, value in row["wakes"]]
    if not f0:
        raise MeasureError("a position of the noise record has no wake-ups")
    worst = max(f0, key=lambda value: abs(value / target_hz - 1))
    return {
        "wakes": len(f0),
        "below": sum(code < row["quiet_code"] for code in codes),
        "above": sum(code > row["quiet_code"] for code in codes),
        "outside": sum(not low_hz <= value <= high_hz for value in f0),
        "worst_pct": 100 * (worst / target_hz - 1),
        "code_min": min(codes),
        "code_max": max(codes),
    }


def noise_figures(records, target_hz=250e3):
    """Shares outside the band and off the noiseless code, worst f0 and the 3-sigma figure over every seed."""
    if not records:
        raise MeasureError("the noise record has no seeds")
    figures = {"seeds": {}}
    pooled = []
    for seed, record in records.items():
        counts = [position_counts(row, target_hz=target_hz) for row in record["positions"]]
        wakes = sum(count["wakes"] for count in counts)
        figures["seeds"][seed] = {
            "wakes": wakes,
            "outside_pct": 100 * sum(count["outside"] for count in counts) / wakes,
            "worst_pct": max((count["worst_pct"] for count in counts), key=abs),
            "moved": sum(count["below"] + count["above"] for count in counts),
            "outside": sum(count["outside"] for count in counts),
        }
        pooled.append(counts)
    each = figures["seeds"].values()
    wakes = sum(seed["wakes"] for seed in each)
    figures["wakes"] = wakes
    figures["outside"] = sum(seed["outside"] for seed in each)
    figures["outside_pct"] = 100 * figures["outside"] / wakes
    figures["worst_pct"] = max((seed["worst_pct"] for seed in each), key=abs)
    figures["code_moved_pct"] = 100 * sum(seed["moved"] for seed in each) / wakes
    figures["code_min"] = min(count["code_min"] for counts in pooled for count in counts)
    figures["code_max"] = max(count["code_max"] for counts in pooled for count in counts)

    # Measure the spread at the middle of the code
    middle = [value / 1e3 for record in records.values()
              for position in middle_positions(len(record["positions"]))
              for _, value in record["positions"][position]["wakes"]]
    if len(middle) < 2:
        raise MeasureError("the middle of the code has fewer than two wake-ups")
    mean = sum(middle) / len(middle)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in middle) / (len(middle) - 1))
    target = target_hz / 1e3
    figures["f0_mean_khz"] = mean
    figures["f0_sigma_khz"] = sigma
    figures["f0_3sigma_pct"] = 100 * max(abs(mean - 3 * sigma - target), abs(mean + 3 * sigma - target)) / target
    return figures


def noise_record(args, header, netlist, folder, root, params):
    """Wake-ups of the model with the estimated trial noise, with gm/C stepped across one code."""
    text = decks.simulate(decks.compose(args.trial_noise, header, netlist, folder, root), folder, "trial_noise")
    sigma_uv = decks.figures(text, ["total_uv"])["total_uv"]
    if not sigma_uv > 0:
        raise MeasureError(f"the trial noise of {sigma_uv:g} uV is not positive")
    sources = [str(root / "rtl/cobtune_fsm.sv")] + [str(root / source) for source in MODEL]
    sources.append(str(root / "rtl/model/model_noise_tb.sv"))

    # Record each seed
    records = {}
    for seed in args.seeds:
        print(f"Running {args.positions} positions of {args.wakes} wake-ups with {sigma_uv:.1f} uV of trial noise, "
              f"seed {seed}", flush=True)
        log = run_model(sources, "model_noise_tb", params, folder, f"noise_seed{seed}",
                        [f"+sigma_uv={sigma_uv}", f"+seed={seed}", f"+positions={args.positions}", f"+wakes={args.wakes}"])
        records[seed] = noise_log(log, args.positions, args.wakes)
    first = next(iter(records.values()))
    steps = [(row["scale"], row["quiet_code"]) for row in first["positions"]]
    if any([(row["scale"], row["quiet_code"]) for row in record["positions"]] != steps for record in records.values()):
        raise MeasureError("the seeds stepped gm/C differently")

    # Count each position
    lines = ["seed,position,balance_lsb,gm_scale,quiet_code,quiet_f0_khz,wakes,code_min,code_max,"
             "code_below,code_above,outside_245_255_khz,worst_pct"]
    for seed, record in records.items():
        for position, row in enumerate(record["positions"]):
            count = position_counts(row)
            lines.append(f"{seed},{position},{row['fraction']:.6f},{row['scale']:.9f},{row['quiet_code']},"
                         f"{row['quiet_f0'] / 1e3:.4f},{count['wakes']},{count['code_min']},{count['code_max']},"
                         f"{count['below']},{count['above']},{count['outside']},{count['worst_pct']:.4f}")
    (folder / "noise_positions.csv").write_text("\n".join(lines) + "\n")
    found = noise_figures(records)

    quiet_f0 = [row["quiet_f0"] / 1e3 for row in first["positions"]]
    middle = " and ".join(str(position) for position in middle_positions(args.positions))
    print(f"Worst is the signed f0 error of the wake-up furthest from 250 kHz. "
          f"The 3-sigma figure is over positions {middle} of every seed.")
    print(f"trial_noise_uv = {sigma_uv:.2f}")
    print(f"quiet_code = {first['quiet_code']}")
    print(f"quiet_f0_khz = {first['quiet_f0'] / 1e3:.4f}")
    print(f"noise_code_gm_pct = {100 * (first['fast'] / first['slow'] - 1):.4f}")
    print(f"noise_quiet_f0_min_khz = {min(quiet_f0):.4f}")
    print(f"noise_quiet_f0_max_khz = {max(quiet_f0):.4f}")
    print(f"noise_positions = {args.positions}")
    print(f"noise_wakes_per_position = {args.wakes}")
    print(f"noise_wakes = {found['wakes']}")
    for seed, figures in found["seeds"].items():
        print(f"noise_outside_seed{seed}_pct = {figures['outside_pct']:.3f}")
        print(f"noise_worst_seed{seed}_pct = {figures['worst_pct']:.3f}")
    print(f"noise_outside_wakes = {found['outside']}")
    print(f"noise_outside_pct = {found['outside_pct']:.3f}")
    print(f"noise_worst_pct = {found['worst_pct']:.3f}")
    print(f"noise_code_moved_pct = {found['code_moved_pct']:.2f}")
    print(f"noise_code_min = {found['code_min']}")
    print(f"noise_code_max = {found['code_max']}")
    print(f"noise_f0_mean_khz = {found['f0_mean_khz']:.4f}")
    print(f"noise_f0_sigma_khz = {found['f0_sigma_khz']:.4f}")
    print(f"noise_f0_3sigma_pct = {found['f0_3sigma_pct']:.3f}")
    return 0


def retune_log(text, slots):
    """The lock and every slot of the retune record, each as code, limit and f0 in Hz; a gap is an error."""
    lock = re.findall(r"^lock (\d+) ([01]) (\S+)$", text, re.M)
    found = re.findall(r"^slot (\d+) (\d+) ([01]) (\S+)$", text, re.M)
    if len(lock) != 1:
        raise MeasureError(f"the retune record printed {len(lock)} lock lines, not one")
    if [int(slot) for slot, *_ in found] != list(range(1, slots + 1)):
        raise MeasureError(f"the retune record printed {len(found)} of {slots} slots")
    try:
        rows = [(int(code), int(limit), float(f0)) for code, limit, f0 in [lock[0]] + [row[1:] for row in found]]
    except ValueError:
        raise MeasureError("the retune record printed an unreadable f0") from None
    bad = [code for code, _, f0 in rows if not (0 <= code <= 63 and f0 > 0)]
    if bad:
        raise MeasureError(f"the retune record printed a code or f0 out of range at code {bad[0]}")
    return rows[0], rows[1:]


def retune_figures(lock, slots, quiet_code, low_hz=245e3, high_hz=255e3, target_hz=250e3):
    """Moves, share off the noiseless code and f0 spread over the slots that follow one lock."""
    if not slots:
        raise MeasureError("the retune record has no slots")
    codes = [lock[0]] + [code for code, _, _ in slots]
    f0 = [value for _, _, value in slots]
    moves = sum(code != before for before, code in zip(codes, codes[1:]))
    return {
        "moves": moves,
        "moves_per_1000_slots": 1000 * moves / len(slots),
        "outside_updates": sum(not low_hz <= value <= high_hz for value in f0),
        "worst_pct": 100 * max(abs(value / target_hz - 1) for value in f0),
        "off_quiet_pct": 100 * sum(code != quiet_code for code in codes[1:]) / len(slots),
        "code_min": min(codes[1:]),
        "code_max": max(codes[1:]),
        "f0_min_khz": min(f0) / 1e3,
        "f0_max_khz": max(f0) / 1e3,
        "limit_slots": sum(limit for _, limit, _ in slots),
    }


def retune_record(args, header, netlist, folder, root, params):
    """Background retune of the model after one lock, with the trial noise and gm drifting linearly."""
    text = decks.simulate(decks.compose(args.trial_noise, header, netlist, folder, root), folder, "trial_noise")
    sigma_uv = decks.figures(text, ["total_uv"])["total_uv"]
    sources = [str(root / "rtl/cobtune_fsm.sv")] + [str(root / source) for source in MODEL]
    quiet_code, quiet_f0 = model_lock(run_model(sources + [str(root / "rtl/model/model_calibration_tb.sv")],
                                                "model_calibration_tb", params, folder, "calibration"))
    print(f"Retuning over {args.slots} slots with {sigma_uv:.1f} uV of trial noise, gm drifting {args.drift:g}%, "
          f"seed {args.seed}", flush=True)
    log = run_model(sources + [str(root / "rtl/model/model_retune_tb.sv")], "model_retune_tb", params, folder, "retune",
                    [f"+sigma_uv={sigma_uv}", f"+seed={args.seed}", f"+slots={args.slots}", f"+drift_pct={args.drift}"])
    lock, slots = retune_log(log, args.slots)
    (folder / "retune_slots.csv").write_text("slot,code,limit,f0_khz\n" + "".join(
        f"{slot},{code},{limit},{f0 / 1e3:.4f}\n" for slot, (code, limit, f0) in enumerate([lock] + slots)))
    found = retune_figures(lock, slots, quiet_code)

    prefix = "retune_drift" if args.drift else "retune_steady"
    print(f"trial_noise_uv = {sigma_uv:.2f}")
    print(f"quiet_code = {quiet_code}")
    print(f"quiet_f0_khz = {quiet_f0 / 1e3:.4f}")
    print(f"{prefix}_gm_pct = {args.drift:g}")
    print(f"{prefix}_slots = {args.slots}")
    print(f"{prefix}_lock_code = {lock[0]}")
    print(f"{prefix}_lock_f0_khz = {lock[2] / 1e3:.4f}")
    print(f"{prefix}_moves = {found['moves']}")
    print(f"{prefix}_moves_per_1000_slots = {found['moves_per_1000_slots']:.2f}")
    print(f"{prefix}_outside_245_255_khz_updates = {found['outside_updates']}")
    print(f"{prefix}_worst_pct = {found['worst_pct']:.3f}")
    if not args.drift:
        print(f"{prefix}_off_quiet_code_pct = {found['off_quiet_pct']:.2f}")
    print(f"{prefix}_code_min = {found['code_min']}")
    print(f"{prefix}_code_max = {found['code_max']}")
    print(f"{prefix}_f0_min_khz = {found['f0_min_khz']:.4f}")
    print(f"{prefix}_f0_max_khz = {found['f0_max_khz']:.4f}")
    print(f"{prefix}_limit_slots = {found['limit_slots']}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("task", choices=["sweep", "agreement", "noise", "retune"])
    parser.add_argument("--nodes", type=Path, default=Path("benches/model_nodes.sp"))
    parser.add_argument("--tables", type=Path, default=Path("benches/model_gm.sp"))
    parser.add_argument("--charge", type=Path, default=Path("benches/model_charge.sp"))
    parser.add_argument("--trial-noise", type=Path, default=Path("benches/trial_noise.sp"))
    parser.add_argument("--seed", type=int, default=1, help="seed of the trial noise in the retune record")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2], help="seeds of the trial noise in the noise record")
    parser.add_argument("--positions", type=int, default=16, help="steps of gm/C across one code in the noise record")
    parser.add_argument("--wakes", type=int, default=400, help="wake-ups a position in the noise record")
    parser.add_argument("--slots", type=int, default=600, help="retune slots after the lock")
    parser.add_argument("--drift", type=float, default=0.0, metavar="PERCENT",
                        help="change of gm/C over the retune slots, reached linearly at the last")
    args = parser.parse_args(argv)
    if args.slots < 1:
        parser.error("--slots must be at least 1")
    if args.positions < 1 or args.wakes < 1:
        parser.error("--positions and --wakes must be at least 1")
    if len(set(args.seeds)) != len(args.seeds):
        parser.error("--seeds must differ")
    try:
        root = Path.cwd()
        header, netlist, folder = decks.signoff_paths()

        # Simulate the nodes and the ladder, then the transconductors at every code
        text = decks.simulate(decks.compose(args.nodes, header, netlist, folder, root), folder, "nodes")
        decks.figures(text, [])
        step = figure_lines(text)[("v_step", 0)]
        more = decks.simulate(decks.compose(args.tables, header, netlist, folder, root, [f".param stepv={step:.6e}"]),
                                   folder, "tables")
        decks.figures(more, [])
        charge = decks.simulate(decks.compose(args.charge, header, netlist, folder, root), folder, "charge")
        decks.figures(charge, [])
        found = figure_lines(text + "\n" + more + "\n" + charge)
        found[("c_node1", 0)], found[("c_node2", 0)] = node_capacitances(found)
        found[("c_ramp", 0)] = ramp_capacitance(found)
        for name in ("v1_re", "v1_im", "v2_re", "v2_im", "ramp_v", "ramp_i", "ramp_t"):
            del found[(name, 0)]
        params = folder / "model_params.txt"
        write_params(block_figures("\n".join(f"figure {name} {code} {value!r}" for (name, code), value in found.items())), params)

        if args.task == "sweep":
            # Sweep the model over the codes
            log = run_model([str(root / source) for source in MODEL] + [str(root / "rtl/model/model_sweep_tb.sv")],
                            "model_sweep_tb", params, folder, "sweep")
            f0 = sweep_f0(log)
            (folder / "f0_per_code.csv").write_text("code,f0_khz\n" + "".join(f"{code},{value / 1e3:.4f}\n" for code, value in enumerate(f0)))
            found = reversals(f0)
            print(f"f0_code0_khz = {f0[0] / 1e3:.4f}")
            print(f"f0_code63_khz = {f0[63] / 1e3:.4f}")
            print(f"f0_reversals = {len(found)}")
            if found:
                print(f"Codes not above the code below: {', '.join(map(str, found))}")
            return 0

        if args.task == "noise":
            return noise_record(args, header, netlist, folder, root, params)

        if args.task == "retune":
            return retune_record(args, header, netlist, folder, root, params)

        # Calibrate the transistors and the model
        transistor = decks.simulate(decks.compose(Path("benches/calibrated.sp"), header, netlist, folder, root),
                                         folder, "transient")
        code = int(decks.figures(transistor, ["code"])["code"])
        held = [f".param held={code}", ".param vicm=0.9"]
        response = decks.simulate(decks.compose(Path("benches/response.sp"), header, netlist, folder, root, held),
                                       folder, "response")
        f0 = decks.figures(response, ["f0_khz"])["f0_khz"]
        log = run_model([str(root / "rtl/cobtune_fsm.sv")] + [str(root / source) for source in MODEL]
                        + [str(root / "rtl/model/model_calibration_tb.sv")], "model_calibration_tb", params, folder, "calibration")
        model_code, model_f0 = model_lock(log)
        print(f"transistor_code = {code}")
        print(f"transistor_f0_khz = {f0:.4f}")
        print(f"model_code = {model_code}")
        print(f"model_f0_khz = {model_f0 / 1e3:.4f}")
        print(f"code_error_lsb = {abs(model_code - code)}")
        print(f"f0_error_pct = {abs(model_f0 / 1e3 - f0) / f0 * 100:.4f}")
        return 0
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
