"""The real-number model at one corner: its block figures from simulation, its code sweep and its calibration."""

import argparse
import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

from measure import calibrated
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


def run_model(sources, top, params, folder, name):
    """Build one model testbench in the run folder and run it; its log is returned."""
    image = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed on {top}: {build.stderr.strip()[:300]}")
    print(f"Running {name}", flush=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True)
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


def noise_record(args, header, netlist, folder, root, params):
    """Wake-ups of the model with the estimated trial noise, against the noiseless lock."""
    text = calibrated.simulate(calibrated.compose(args.trial_noise, header, netlist, folder, root), folder, "trial_noise")
    sigma_uv = calibrated.figures(text, ["total_uv"])["total_uv"]
    sources = [str(root / "rtl/cobtune_fsm.sv")] + [str(root / source) for source in MODEL]
    quiet_code, quiet_f0 = model_lock(run_model(sources + [str(root / "rtl/model/model_calibration_tb.sv")],
                                                "model_calibration_tb", params, folder, "calibration"))
    image = folder / "noise.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_noise_tb", "-o", str(image),
                            *sources, str(root / "rtl/model/model_noise_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed on model_noise_tb: {build.stderr.strip()[:300]}")
    print(f"Running {args.wakes} wake-ups with {sigma_uv:.1f} uV of trial noise, seed {args.seed}", flush=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+sigma_uv={sigma_uv}",
                           f"+seed={args.seed}", f"+wakes={args.wakes}"], capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "noise.log").write_text(log)
    wakes = [(int(code), float(f0)) for code, f0 in re.findall(r"^wake \d+ (\d+) (\S+)$", log, re.M)]
    if done.returncode != 0 or "FATAL" in log.upper() or len(wakes) != args.wakes:
        raise MeasureError(f"the noise record gave {len(wakes)} of {args.wakes} wake-ups: {log.strip()[-300:]}")

    f0 = [value / 1e3 for _, value in wakes]
    mean = sum(f0) / len(f0)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in f0) / (len(f0) - 1))
    codes = [code for code, _ in wakes]
    print(f"trial_noise_uv = {sigma_uv:.2f}")
    print(f"quiet_code = {quiet_code}")
    print(f"quiet_f0_khz = {quiet_f0 / 1e3:.4f}")
    print(f"noise_code_min = {min(codes)}")
    print(f"noise_code_max = {max(codes)}")
    print(f"noise_code_moved_pct = {100 * sum(code != quiet_code for code in codes) / len(codes):.2f}")
    print(f"noise_f0_mean_khz = {mean:.4f}")
    print(f"noise_f0_sigma_khz = {sigma:.4f}")
    print(f"noise_f0_min_khz = {min(f0):.4f}")
    print(f"noise_f0_max_khz = {max(f0):.4f}")
    print(f"noise_f0_3sigma_pct = {100 * max(abs(mean - 3 * sigma - 250), abs(mean + 3 * sigma - 250)) / 250:.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("task", choices=["sweep", "agreement", "noise"])
    parser.add_argument("--nodes", type=Path, default=Path("benches/model_nodes.sp"))
    parser.add_argument("--tables", type=Path, default=Path("benches/model_gm.sp"))
    parser.add_argument("--charge", type=Path, default=Path("benches/model_charge.sp"))
    parser.add_argument("--trial-noise", type=Path, default=Path("benches/trial_noise.sp"))
    parser.add_argument("--seed", type=int, default=1, help="seed of the trial noise")
    parser.add_argument("--wakes", type=int, default=200, help="wake-ups in the noise record")
    args = parser.parse_args(argv)
    try:
        root = Path.cwd()
        header, netlist, folder = calibrated.signoff_paths()

        # Simulate the nodes and the ladder, then the transconductors at every code
        text = calibrated.simulate(calibrated.compose(args.nodes, header, netlist, folder, root), folder, "nodes")
        calibrated.figures(text, [])
        step = figure_lines(text)[("v_step", 0)]
        more = calibrated.simulate(calibrated.compose(args.tables, header, netlist, folder, root, [f".param stepv={step:.6e}"]),
                                   folder, "tables")
        calibrated.figures(more, [])
        charge = calibrated.simulate(calibrated.compose(args.charge, header, netlist, folder, root), folder, "charge")
        calibrated.figures(charge, [])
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

        # Calibrate the transistors and the model
        transistor = calibrated.simulate(calibrated.compose(Path("benches/calibrated.sp"), header, netlist, folder, root),
                                         folder, "transient")
        code = int(calibrated.figures(transistor, ["code"])["code"])
        held = [f".param held={code}", ".param vicm=0.9"]
        response = calibrated.simulate(calibrated.compose(Path("benches/response.sp"), header, netlist, folder, root, held),
                                       folder, "response")
        f0 = calibrated.figures(response, ["f0_khz"])["f0_khz"]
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
