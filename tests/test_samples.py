import pytest

from measure import samples


def write_runs(folder, logs):
    for index, text in enumerate(logs):
        place = folder / "spec" / "calibrated" / f"tt_sample_{index + 1}"
        place.mkdir(parents=True)
        (place / "command.log").write_text(text)


def test_mean_and_sigma_of_known_samples(tmp_path, capsys):
    write_runs(tmp_path, [f"Running transient\nf0_khz = {f0}\noffset_mv = {offset}\n"
                          for f0, offset in [(248.0, -1.0), (250.0, 0.5), (252.0, 2.0)]])
    assert samples.main([str(tmp_path), "f0_khz", "offset_mv"]) == 0
    out = capsys.readouterr().out
    assert "f0_khz: 3 samples, mean 250, sigma 2, 248 to 252" in out
    assert "offset_mv: 3 samples, mean 0.5, sigma 1.5, -1 to 2" in out


def test_last_value_of_a_figure_counts(tmp_path):
    write_runs(tmp_path, ["offset_mv = 9\noffset_mv = -3\n", "offset_mv = 1\n"])
    assert samples.sample_figures(tmp_path, "calibrated", ["offset_mv"]) == {"offset_mv": [-3.0, 1.0]}


def test_missing_figure_fails(tmp_path, capsys):
    write_runs(tmp_path, ["f0_khz = 250\n", "f0_khz = 251\noffset_mv = 1\n"])
    assert samples.main([str(tmp_path), "f0_khz", "offset_mv"]) == 1
    assert "prints no offset_mv" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, ["offset_mv = nan-ish\n"])
    with pytest.raises(samples.MeasureError):
        samples.sample_figures(tmp_path, "calibrated", ["offset_mv"])


def test_no_runs_fails(tmp_path, capsys):
    assert samples.main([str(tmp_path), "f0_khz"]) == 1
    assert "no mismatch samples" in capsys.readouterr().err


def test_nominal_run_is_left_out(tmp_path, capsys):
    write_runs(tmp_path, ["f0_khz = 250\n", "f0_khz = 252\n"])
    nominal = tmp_path / "spec" / "calibrated" / "tt"
    nominal.mkdir()
    (nominal / "command.log").write_text("f0_khz = 900\n")
    assert samples.main([str(tmp_path), "f0_khz"]) == 0
    assert "f0_khz: 2 samples, mean 251," in capsys.readouterr().out
