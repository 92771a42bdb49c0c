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


def retune_text(slots, skip=None, garble=None):
    lines = ["lock 26 0 2.480000e+05"]
    for slot in range(1, slots + 1):
        if slot == skip:
            continue
        f0 = "2.49e+05x" if slot == garble else f"{249e3 + slot:.6e}"
        lines.append(f"slot {slot} {26 - slot % 2} 0 {f0}")
    return "\n".join(lines) + "\n"


def test_retune_log_reads_every_slot():
    print("Reading the lock and every slot of a retune record")
    lock, slots = model.retune_log(retune_text(4), 4)
    assert lock == (26, 0, 248e3)
    assert [code for code, _, _ in slots] == [25, 26, 25, 26]
    assert slots[3][2] == pytest.approx(249004.0)


def test_retune_log_missing_slot_fails():
    print("Refusing a retune record that lacks a slot")
    with pytest.raises(MeasureError, match="3 of 4 slots"):
        model.retune_log(retune_text(4, skip=3), 4)
    with pytest.raises(MeasureError, match="4 of 5 slots"):
        model.retune_log(retune_text(4), 5)


def test_retune_log_garbled_or_without_lock_fails():
    print("Refusing a garbled f0 and a record without its lock")
    with pytest.raises(MeasureError, match="unreadable f0"):
        model.retune_log(retune_text(4, garble=2), 4)
    with pytest.raises(MeasureError, match="0 lock lines"):
        model.retune_log(retune_text(4).replace("lock", "locked"), 4)


def test_retune_figures_known_answer():
    print("Counting moves, updates outside 245 to 255 kHz and slots off the noiseless code")
    lock = (26, 0, 248e3)
    slots = [(26, 0, 249e3), (25, 0, 251e3), (25, 0, 257e3), (26, 1, 244e3)]
    found = model.retune_figures(lock, slots, 26)
    assert found["moves"] == 2
    assert found["moves_per_1000_slots"] == pytest.approx(500.0)
    assert found["outside_updates"] == 2
    assert found["worst_pct"] == pytest.approx(2.8)
    assert found["off_quiet_pct"] == pytest.approx(50.0)
    assert (found["code_min"], found["code_max"]) == (25, 26)
    assert (found["f0_min_khz"], found["f0_max_khz"]) == (pytest.approx(244.0), pytest.approx(257.0))
    assert found["limit_slots"] == 1


def test_retune_figures_without_slots_fail():
    print("Refusing a retune record with no slots")
    with pytest.raises(MeasureError, match="no slots"):
        model.retune_figures((26, 0, 248e3), [], 26)


def noise_text(positions, wakes, skip=None, garble=None, quiet_at=None):
    lines = ["quiet 26 2.496000e+05", "bounds 1.010000000 0.999000000"]
    for position in range(positions):
        code = 27 if position == quiet_at else 26
        lines.append(f"position {position} {(position + 0.5) / positions:.6f} 1.005000000 {code} 2.500000e+05")
        for wake in range(wakes):
            if (position, wake) == skip:
                continue
            f0 = "2.5e+05x" if (position, wake) == garble else f"{250e3 + 1e3 * wake:.6e}"
            lines.append(f"wake {position} {wake} {26 + wake % 2} {f0}")
    return "\n".join(lines) + "\n"


def test_noise_log_reads_every_position():
    print("Reading the quiet lock, the bounds and every wake-up of a noise record")
    record = model.noise_log(noise_text(2, 3), 2, 3)
    assert (record["quiet_code"], record["quiet_f0"]) == (26, 249.6e3)
    assert (record["fast"], record["slow"]) == (1.01, 0.999)
    assert [row["fraction"] for row in record["positions"]] == [0.25, 0.75]
    assert record["positions"][1]["wakes"] == [(26, 250e3), (27, 251e3), (26, 252e3)]


def test_noise_log_missing_or_garbled_fails():
    print("Refusing a noise record with a missing wake-up, a garbled f0 or no quiet lock")
    with pytest.raises(MeasureError, match="5 of 6 wake-ups"):
        model.noise_log(noise_text(2, 3, skip=(1, 2)), 2, 3)
    with pytest.raises(MeasureError, match="2 of 3 positions"):
        model.noise_log(noise_text(2, 3), 3, 3)
    with pytest.raises(MeasureError, match="unreadable"):
        model.noise_log(noise_text(2, 3, garble=(0, 1)), 2, 3)
    with pytest.raises(MeasureError, match="0 quiet"):
        model.noise_log(noise_text(2, 3).replace("quiet", "calm"), 2, 3)


def test_noise_log_position_off_the_quiet_code_fails():
    print("Refusing a position whose noiseless lock is not the quiet code")
    with pytest.raises(MeasureError, match="position 1 locks at code 27"):
        model.noise_log(noise_text(2, 3, quiet_at=1), 2, 3)


def test_middle_positions():
    print("Choosing the positions nearest the middle of the code")
    assert model.middle_positions(16) == [7, 8]
    assert model.middle_positions(5) == [2]
    assert model.middle_positions(1) == [0]


def test_noise_figures_known_answer():
    print("Counting wake-ups outside 245 to 255 kHz, off the quiet code, the worst and the 3-sigma figure")
    def record(wakes):
        return {"positions": [{"quiet_code": 26, "wakes": wakes}, {"quiet_code": 26, "wakes": [(26, 250e3)] * 4}]}
    first = record([(26, 250e3), (25, 256e3), (27, 244e3), (26, 250e3)])
    second = record([(26, 250e3), (26, 250e3), (26, 243e3), (26, 255e3)])
    found = model.noise_figures({1: first, 2: second})
    assert found["wakes"] == 16
    assert found["seeds"][1]["outside_pct"] == pytest.approx(25.0)
    assert found["seeds"][1]["worst_pct"] == pytest.approx(2.4)
    assert found["seeds"][2]["outside_pct"] == pytest.approx(12.5)
    assert found["seeds"][2]["worst_pct"] == pytest.approx(-2.8)
    assert found["outside_pct"] == pytest.approx(18.75)
    assert found["worst_pct"] == pytest.approx(-2.8)
    assert found["code_moved_pct"] == pytest.approx(12.5)
    assert (found["code_min"], found["code_max"]) == (25, 27)
    middle = [250, 256, 244, 250, 250, 250, 243, 255] + [250] * 8
    mean = sum(middle) / 16
    sigma = math.sqrt(sum((value - mean) ** 2 for value in middle) / 15)
    assert found["f0_3sigma_pct"] == pytest.approx(100 * (3 * sigma + abs(mean - 250)) / 250)


def test_noise_figures_without_wakes_fail():
    print("Refusing a noise record with no seeds or a position with no wake-ups")
    with pytest.raises(MeasureError, match="no seeds"):
        model.noise_figures({})
    with pytest.raises(MeasureError, match="no wake-ups"):
        model.noise_figures({1: {"positions": [{"quiet_code": 26, "wakes": []}]}})
