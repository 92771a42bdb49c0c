import math
import os

import numpy as np
import pytest

from measure import loopgain, runtimes, thd


def write_sine(path, harmonics, start_offset=0.0, frequency=50e3, step=20e-9, stop=110e-6, glitch=False):
    time = np.arange(0, stop, step)
    value = sum(a * np.sin(2 * math.pi * k * frequency * time + 0.3 * k) for k, a in harmonics.items())
    value = value + start_offset * np.exp(-time / 2e-6)
    lines = [f"{t:.9e} {v:.9e}" for t, v in zip(time, value)]
    if glitch:
        lines[len(lines) // 2] = "1.0e-05 garbage"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(main, argv, capsys):
    code = main(argv)
    return code, capsys.readouterr().out


def test_thd_known_harmonics(tmp_path, capsys):
    record = write_sine(tmp_path / "out.txt", {1: 0.05, 2: 5e-4, 3: 2.5e-4}, start_offset=0.2)
    code, out = run(thd.main, [str(record), "--freq", "50e3", "--start", "20e-6", "--periods", "4"], capsys)
    expected = 20 * math.log10(math.hypot(5e-4, 2.5e-4) / 0.05)
    assert code == 0
    assert float(out.split("=")[1]) == pytest.approx(expected, abs=0.05)


def test_thd_clean_sine_is_far_down(tmp_path, capsys):
    record = write_sine(tmp_path / "out.txt", {1: 0.05})
    code, out = run(thd.main, [str(record), "--freq", "50e3", "--start", "20e-6", "--periods", "4"], capsys)
    assert code == 0 and float(out.split("=")[1]) < -100


def test_thd_follows_the_given_frequency(tmp_path, capsys):
    record = write_sine(tmp_path / "out.txt", {1: 0.05, 2: 5e-3})
    code, right = run(thd.main, [str(record), "--freq", "50e3", "--start", "20e-6", "--periods", "4"], capsys)
    assert code == 0 and float(right.split("=")[1]) == pytest.approx(-20, abs=0.05)
    code, doubled = run(thd.main, [str(record), "--freq", "100e3", "--start", "20e-6", "--periods", "4"], capsys)
    assert code == 0 and abs(float(doubled.split("=")[1]) + 20) > 10


def test_thd_window_outside_record_fails(tmp_path, capsys):
    record = write_sine(tmp_path / "out.txt", {1: 0.05})
    code, _ = run(thd.main, [str(record), "--freq", "50e3", "--start", "80e-6", "--periods", "4"], capsys)
    assert code == 1


def test_thd_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert run(thd.main, [str(tmp_path / "none.txt"), "--freq", "50e3", "--start", "0", "--periods", "1"], capsys)[0] == 1
    record = write_sine(tmp_path / "bad.txt", {1: 0.05}, glitch=True)
    assert run(thd.main, [str(record), "--freq", "50e3", "--start", "20e-6", "--periods", "4"], capsys)[0] == 1
    (tmp_path / "empty.txt").write_text("")
    assert run(thd.main, [str(tmp_path / "empty.txt"), "--freq", "50e3", "--start", "0", "--periods", "1"], capsys)[0] == 1


def test_thd_uneven_samples_fail(tmp_path, capsys):
    time = np.sort(np.random.default_rng(7).uniform(0, 100e-6, 5000))
    value = 0.05 * np.sin(2 * math.pi * 50e3 * time)
    path = tmp_path / "uneven.txt"
    path.write_text("\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value)))
    assert run(thd.main, [str(path), "--freq", "50e3", "--start", "20e-6", "--periods", "4"], capsys)[0] == 1


def one_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def two_pole(frequency, gain, first, second, sign=1):
    s = 1j * frequency
    return sign * gain / ((1 + s / first) * (1 + s / second))


def two_pole_crossing(gain, first, second):
    # Solve (1 + u/first^2)(1 + u/second^2) = gain^2 for u, the crossing frequency squared
    a, b = first**2, second**2
    u = np.roots([1 / (a * b), 1 / a + 1 / b, 1 - gain**2])
    return math.sqrt(max(u.real))


def two_pole_margin(gain, first, second):
    crossing = two_pole_crossing(gain, first, second)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def write_loop(folder, name, loop, frequency):
    lines = [f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(frequency, loop)]
    (folder / f"loop_{name}.txt").write_text("\n".join(lines) + "\n")


def loop_figures(folder, names, capsys):
    code, out = run(loopgain.main, [str(folder), *names], capsys)
    figures = {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}
    return code, figures, out


SWEEP = np.logspace(1, 9, 161)


def test_loop_margin_of_one_pole(tmp_path, capsys):
    write_loop(tmp_path, "a", one_pole(SWEEP, 1000, 1e3), SWEEP)
    code, figures, _ = loop_figures(tmp_path, ["a"], capsys)
    assert code == 0
    assert figures["a_pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000**2 - 1))), abs=0.2)
    assert figures["a_ugf_mhz"] == pytest.approx(1.0, rel=0.01)
    assert figures["phase_margin_deg"] == figures["a_pm_deg"]


def test_loop_margin_of_two_poles(tmp_path, capsys):
    write_loop(tmp_path, "a", two_pole(SWEEP, 1000, 1e3, 1e6), SWEEP)
    code, figures, _ = loop_figures(tmp_path, ["a"], capsys)
    assert code == 0
    assert figures["a_pm_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 1e6), abs=0.5)
    assert figures["a_ugf_mhz"] == pytest.approx(two_pole_crossing(1000, 1e3, 1e6) / 1e6, rel=0.03)


@pytest.mark.parametrize("order", [["wide", "narrow"], ["narrow", "wide"]])
def test_loop_lowest_margin_in_either_order(tmp_path, capsys, order):
    write_loop(tmp_path, "wide", two_pole(SWEEP, 100, 1e3, 1e6), SWEEP)
    write_loop(tmp_path, "narrow", two_pole(SWEEP, 10000, 1e3, 1e6), SWEEP)
    code, figures, _ = loop_figures(tmp_path, order, capsys)
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(two_pole_margin(10000, 1e3, 1e6), abs=0.5)
    assert figures["phase_margin_deg"] < figures["wide_pm_deg"]


def test_loop_positive_feedback_prints_a_missing_margin(tmp_path, capsys):
    write_loop(tmp_path, "a", two_pole(SWEEP, 1000, 1e3, 1e6, sign=-1), SWEEP)
    code, figures, out = loop_figures(tmp_path, ["a"], capsys)
    assert code == 0
    assert figures["phase_margin_deg"] < 45
    assert figures["a_pm_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 1e6) - 180, abs=0.5)
    assert "sign is wrong" in out


@pytest.mark.parametrize("order", [["good", "wrong"], ["wrong", "good"]])
def test_loop_wrong_sign_is_the_lowest_in_either_order(tmp_path, capsys, order):
    write_loop(tmp_path, "good", one_pole(SWEEP, 1000, 1e3), SWEEP)
    write_loop(tmp_path, "wrong", one_pole(SWEEP, -1000, 1e3), SWEEP)
    code, figures, _ = loop_figures(tmp_path, order, capsys)
    assert code == 0
    assert figures["wrong_pm_deg"] == pytest.approx(-90, abs=0.2)
    assert figures["phase_margin_deg"] == figures["wrong_pm_deg"]


@pytest.mark.parametrize("gain, stop", [(0.5, 9), (1000, 4)], ids=["below_unity", "above_unity"])
def test_loop_latched_prints_no_crossing(tmp_path, capsys, gain, stop):
    frequency = np.logspace(1, stop, 61)
    write_loop(tmp_path, "a", two_pole(frequency, gain, 1e3, 1e6), frequency)
    code, figures, _ = loop_figures(tmp_path, ["a"], capsys)
    assert code == 0
    assert figures["a_pm_deg"] == -180 and figures["phase_margin_deg"] == -180
    assert "a_ugf_mhz" not in figures


def test_loop_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert run(loopgain.main, [str(tmp_path), "absent"], capsys)[0] == 1
    (tmp_path / "loop_empty.txt").write_text("")
    assert run(loopgain.main, [str(tmp_path), "empty"], capsys)[0] == 1
    (tmp_path / "loop_bad.txt").write_text("1 2 3\n4 5 x\n")
    assert run(loopgain.main, [str(tmp_path), "bad"], capsys)[0] == 1
    (tmp_path / "loop_short.txt").write_text("1 2\n3 4\n")
    assert run(loopgain.main, [str(tmp_path), "short"], capsys)[0] == 1
    write_loop(tmp_path, "falling", one_pole(SWEEP, 1000, 1e3), SWEEP[::-1])
    assert run(loopgain.main, [str(tmp_path), "falling"], capsys)[0] == 1


def test_loop_garbled_after_a_good_one_fails(tmp_path, capsys):
    write_loop(tmp_path, "good", one_pole(SWEEP, 1000, 1e3), SWEEP)
    (tmp_path / "loop_bad.txt").write_text("1 2 3\n4 5 x\n")
    code, figures, _ = loop_figures(tmp_path, ["good", "bad"], capsys)
    assert code == 1 and "phase_margin_deg" not in figures


def make_run(folder, name, start, stop):
    point = folder / "spec" / name
    point.mkdir(parents=True)
    for file, stamp in (("run.sp", start), ("run.log", stop)):
        (point / file).write_text("x")
        os.utime(point / file, (stamp, stamp))


@pytest.mark.parametrize("order", [("wake/tt", "thd/tt"), ("thd/tt", "wake/tt")])
def test_runtimes_pick_the_longest(tmp_path, capsys, order):
    lengths = {"wake/tt": 60, "thd/tt": 230}
    for name in order:
        make_run(tmp_path / "cobtune", name, 1000, 1000 + lengths[name])
    assert runtimes.main([str(tmp_path / "cobtune")]) == 0
    out = capsys.readouterr().out
    assert "Longest run: cobtune:thd/tt, 230 s" in out
    assert "4.8 CPU minutes" in out


def test_runtimes_without_runs_fail(tmp_path, capsys):
    assert runtimes.main([str(tmp_path)]) == 1
    (tmp_path / "spec" / "wake" / "tt").mkdir(parents=True)
    assert runtimes.main([str(tmp_path)]) == 1
