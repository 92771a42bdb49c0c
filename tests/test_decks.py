import os
import shutil
import subprocess

import pytest

from measure import decks
from measure.thd import MeasureError

GOOD = """
Doing analysis at TEMP = 27.000000
lock_us = 11.0838
code = 38
release_mv = -0.012
@m.xa.msky130_fd_pr__nfet_01v8_lvt[delvto] = 1.0e-03
@m.xb.msky130_fd_pr__nfet_01v8_lvt[delvto] = -2.0e-03
@m.xc.msky130_fd_pr__nfet_01v8[delvto] = 5.0e-04
"""


def test_figures_read_the_last_value():
    text = GOOD + "code = 39\n"
    assert decks.figures(text, ["lock_us", "code"]) == {"lock_us": 11.0838, "code": 39.0}


def test_figures_missing_or_garbled_fail():
    with pytest.raises(MeasureError, match="no f0_khz"):
        decks.figures(GOOD, ["f0_khz"])
    with pytest.raises(MeasureError, match="not a number"):
        decks.figures(GOOD + "f0_khz = \n", ["f0_khz"])
    with pytest.raises(MeasureError, match="not a number"):
        decks.figures(GOOD + "f0_khz = 2.5e+05garbage\n", ["f0_khz"])


@pytest.mark.parametrize("line", ["Error: no such vector lock", "meas tran tlock when v(lock)=0.9 rise=1 failed!",
                                  "tlock = failed", "doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted",
                                  "Instance: a.xdut.afsm   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0."])
def test_figures_reject_a_troubled_run(line):
    with pytest.raises(MeasureError, match="ngspice reported"):
        decks.figures(GOOD + line + "\n", ["code"])


def test_draws_need_three_devices():
    assert len(decks.draws(GOOD)) == 3
    with pytest.raises(MeasureError):
        decks.draws("@m.xa.m1[delvto] = 1\n")


def test_compose_reads_includes_and_links_the_model(tmp_path):
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "fsm.vvp").write_text("model")
    (root / "cells" / "logic.spice").write_text('.model m d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fsm.vvp"]\n')
    (root / "benches" / "deck.sp").write_text("title\n.include ../cells/logic.spice\n.include /opt/pdk/x/libs.tech/y.spice\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    deck = decks.compose(root / "benches" / "deck.sp", run / "h.spice", run / "n.spice", run, root, [".param held=5"])
    lines = deck.splitlines()
    assert lines[0] == "title" and lines[-1] == ".end"
    assert lines.index('.include "' + str(run / "n.spice") + '"') < lines.index(".param held=5")
    assert 'sim_args=["./fsm.vvp"]' in deck and "$ROOT" not in deck
    assert (run / "fsm.vvp").resolve() == root / "build" / "rtl" / "fsm.vvp"
    assert "/opt/pdk/x/libs.tech/y.spice" in deck


def test_compose_fails_on_missing_parts(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include absent.spice\n")
    with pytest.raises(MeasureError, match="not found"):
        decks.compose(tmp_path / "deck.sp", "h", "n", tmp_path, tmp_path)
    (tmp_path / "untitled.sp").write_text(".include h\n")
    with pytest.raises(MeasureError, match="title"):
        decks.compose(tmp_path / "untitled.sp", "h", "n", tmp_path, tmp_path)
    (tmp_path / "model.sp").write_text('title\n.model m d_cosim sim_args=["$ROOT/none.vvp"]\n')
    with pytest.raises(MeasureError, match="not built"):
        decks.compose(tmp_path / "model.sp", "h", "n", tmp_path, tmp_path)


DRAW_DECK = """draw {name}
.lib {library} tt_mm
.option seed=3
vdd vdd 0 1.8
xm1 vdd g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=5
{middle}
xm2 vdd g2 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=5
xm3 vdd g2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
vg2 g2 0 0.9
.control
op
print @m.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xm2.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xm3.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ, reason="needs ngspice and the kit")
def test_two_decks_on_one_seed_draw_alike(tmp_path):
    # The logic differs between the two decks, as between the transient and the held-code deck.
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    bridges = ("abridge [g1] [dg] adc\n.model adc adc_bridge in_low=0.9 in_high=0.9\n"
               "aback [dg] [g1x] dac\n.model dac dac_bridge out_high=1.8\nrg1x g1x 0 1k\nvg1 g1 0 0.9")
    texts = []
    for name, middle in (("logic", bridges), ("held", "vg1 g1 0 0.9")):
        (tmp_path / f"{name}.sp").write_text(DRAW_DECK.format(name=name, library=library, middle=middle))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        texts.append(done.stdout)
    first, second = (decks.draws(text) for text in texts)
    assert first == second
    assert any(float(value) != 0 for value in first.values())


def test_compose_puts_the_last_lines_after_the_body(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.param step=1.072\n.end\n")
    lines = decks.compose(tmp_path / "deck.sp", "h", "n", tmp_path, tmp_path, last=[".param step=1.034"]).splitlines()
    assert lines.index(".param step=1.072") < lines.index(".param step=1.034") < lines.index(".end")


def test_decks_run_together_and_a_failed_one_fails(tmp_path):
    good = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    texts = decks.simulate_together({"one": good, "two": good.replace("r2 b 0 1k", "r2 b 0 3k")}, tmp_path)
    assert "v(b) = 5.000000e-01" in texts["one"] and "v(b) = 7.500000e-01" in texts["two"]
    assert (tmp_path / "two.log").read_text() == texts["two"]
    with pytest.raises(MeasureError, match="exited with"):
        decks.simulate_together({"one": good, "bad": "broken\n.control\nquit 3\n.endc\n.end\n"}, tmp_path)
