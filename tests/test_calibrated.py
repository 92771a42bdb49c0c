import pytest

from measure import calibrated


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert calibrated.main([]) == 1
    assert "run this through signoff" in capsys.readouterr().err
