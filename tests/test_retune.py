from measure import retune


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert retune.main([]) == 1
    assert "run this through signoff" in capsys.readouterr().err


SLOTS = """code_lock = 24
code_slots = 22
slot_moves = 2
largest_move_lsb = 1
disturb_mv = 0.043
disturb_in_slot_mv = 0.22
wake_error_pct = 0.013
search_wake_error_pct = 0.014
slot_charge_pc = 100
"""
FRESH = """fresh_locked = 1
code_fresh = 21
limit = 0
"""
DRAW = """@m.xa.msky130_fd_pr__nfet_01v8_lvt[delvto] = 1.0e-03
@m.xb.msky130_fd_pr__nfet_01v8_lvt[delvto] = -2.0e-03
@m.xc.msky130_fd_pr__nfet_01v8[delvto] = 5.0e-04
"""


def fake_run(monkeypatch, tmp_path, fresh_draw=DRAW, fresh=FRESH):
    for key, name in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", "")):
        monkeypatch.setenv(key, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_STEP", "1.034")
    decks = {}

    def together(named, folder):
        decks.update(named)
        return {"slots": SLOTS + DRAW, "fresh": fresh + fresh_draw}

    monkeypatch.setattr(retune, "compose", lambda bench, *parts, last=(): f"{bench}\n" + "\n".join(last))
    monkeypatch.setattr(retune, "simulate_together", together)
    return decks


def test_codes_compared_across_the_two_decks(monkeypatch, tmp_path, capsys):
    decks = fake_run(monkeypatch, tmp_path)
    assert retune.main([]) == 0
    out = capsys.readouterr().out
    assert "fresh_moved_lsb = 3" in out and "code_error_lsb = 1" in out
    assert all(".param step=1.034" in deck for deck in decks.values())


def test_different_draws_or_no_lock_fail(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, fresh_draw=DRAW.replace("5.0e-04", "6.0e-04"))
    assert retune.main([]) == 1
    assert "different mismatch" in capsys.readouterr().err
    fake_run(monkeypatch, tmp_path, fresh=FRESH.replace("fresh_locked = 1", "fresh_locked = 0"))
    assert retune.main([]) == 1
    assert "did not lock" in capsys.readouterr().err
