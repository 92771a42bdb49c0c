import pytest

from measure import offset
from measure.thd import MeasureError

DECK = """cobtune calibration transient
.subckt calibrator vcm vgate rip rin
* replica integrator
Xreplica rip rin rop ron cp cn rop ron vcm vgate vcasp r0 r1 r2 r3 r4 r5 vssa vdda vssa integrator
Xoutap rop cp choa choab vdda vssa tgate
.ends calibrator
.end
"""


def test_offset_source_goes_between_chopper_and_replica():
    deck = offset.with_offset(DECK, -2)
    lines = deck.splitlines()
    at = lines.index("Vreplicaoffset ripoffset rip dc -2m")
    assert lines[at + 1].startswith("Xreplica ripoffset rin rop ron cp cn ")
    assert lines[at + 1].endswith(" integrator")
    assert deck.count("Xreplica") == 1 and len(lines) == len(DECK.splitlines()) + 1


@pytest.mark.parametrize("deck", [DECK.replace("Xreplica rip ", "Xreplica rin "), DECK + DECK], ids=["absent", "twice"])
def test_offset_line_not_found_once_fails(deck):
    with pytest.raises(MeasureError, match="not once"):
        offset.with_offset(deck, 2)


def test_offset_largest_shift_in_either_direction():
    assert offset.largest_shift_pct({"no_offset": 250, "plus_2mv": 252, "minus_2mv": 245}, "no_offset") == pytest.approx(2)
    assert offset.largest_shift_pct({"no_offset": 250, "plus_2mv": 245, "minus_2mv": 252}, "no_offset") == pytest.approx(2)
    assert offset.largest_shift_pct({"no_offset": 250, "plus_2mv": 250, "minus_2mv": 250}, "no_offset") == 0


def test_offset_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert offset.main([]) == 1
    assert "run this through signoff" in capsys.readouterr().err


def test_offset_unpatched_deck_fails_before_simulating(tmp_path, monkeypatch, capsys):
    (tmp_path / "deck.sp").write_text("no replica here\nr1 a 0 1\n.end\n")
    for key, name in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice")):
        monkeypatch.setenv(key, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(offset, "simulate", lambda *_: pytest.fail("simulated an unpatched deck"))
    assert offset.main(["--transient", str(tmp_path / "deck.sp")]) == 1
    assert "not once" in capsys.readouterr().err
