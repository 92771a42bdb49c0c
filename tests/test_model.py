"""Figures of the real-number model's command bench."""

import math

import pytest

from measure import model
from measure.thd import MeasureError


def deck_log(skip=None, garble=None):
    lines = []
    for name in model.TABLES:
        for code in range(64):
            if (name, code) == skip:
                continue
            value = "1.5e-6x" if (name, code) == garble else f"{1e-6 * (1 + code / 63):.6e}"
            lines.append(f"figure {name} {code} {value}")
    lines += [f"figure {name} 0 7.8e-12" for name in model.SCALARS]
    return "\n".join(lines)


def test_full_log_gives_every_figure():
    print("Reading a block log with every table and scalar")
    found = model.block_figures(deck_log())
    assert len(found) == 64 * len(model.TABLES) + len(model.SCALARS)
    assert found[("gm_main", 63)] == pytest.approx(2e-6)


def test_missing_code_fails():
    print("Refusing a log that lacks one code of one table")
    with pytest.raises(MeasureError, match="gm_rep 17"):
        model.block_figures(deck_log(skip=("gm_rep", 17)))


def test_garbled_value_fails():
    print("Refusing a garbled value")
    with pytest.raises(MeasureError):
        model.block_figures(deck_log(garble=("g_main", 3)))


def test_reversals_counted_in_both_directions():
    print("Counting codes whose f0 is not above the code below")
    rising = [100.0 + code for code in range(64)]
    assert model.reversals(rising) == []
    dipped = list(rising)
    dipped[32] = dipped[31] - 5.0
    assert model.reversals(dipped) == [32]
    flat = list(rising)
    flat[10] = flat[9]
    assert model.reversals(flat) == [10]
    assert model.reversals(list(reversed(rising))) == list(range(1, 64))


def test_model_lock_needs_both_lines():
    print("Reading the model's locked code and f0, and refusing a log without them")
    assert model.model_lock("model_code 25\nmodel_f0 2.5e+05\n") == (25, 250e3)
    with pytest.raises(MeasureError):
        model.model_lock("model_code 25\n")


def test_ramp_capacitance_inverts_the_ramp():
    print("Recovering the nodes' capacitance from a charge ramp with a leak")
    capacitance, g, amps, seconds = 8.4e-12, 1e-7, 0.3e-6, 1e-6
    volts = 2 * amps / g * (1 - math.exp(-g * seconds / capacitance))
    found = {("ramp_v", 0): volts, ("ramp_i", 0): amps, ("ramp_t", 0): seconds, ("g_rep", model.NODE_CODE): g}
    assert model.ramp_capacitance(found) == pytest.approx(capacitance, rel=1e-9)


def test_ramp_beyond_its_leak_fails():
    print("Refusing a ramp that no capacitance gives")
    found = {("ramp_v", 0): 7.0, ("ramp_i", 0): 0.3e-6, ("ramp_t", 0): 1e-6, ("g_rep", model.NODE_CODE): 1e-7}
    with pytest.raises(MeasureError, match="not a charge ramp"):
        model.ramp_capacitance(found)


def test_missing_ramp_figure_fails():
    print("Refusing a charge deck that printed no ramp")
    with pytest.raises(MeasureError, match="ramp_v"):
        model.ramp_capacitance({("g_rep", model.NODE_CODE): 1e-7})
