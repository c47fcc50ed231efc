import pytest

from aucell import cli, mismatch
from aucell.mismatch import MismatchError


def test_statistics_against_a_hand_calculation():
    # mean 2.5, sample variance (2.25 + 0.25 + 0.25 + 2.25) / 3 = 5/3
    result = mismatch.statistics([1, 2, 3, 4])
    assert result.mean == pytest.approx(2.5)
    assert result.sigma == pytest.approx((5 / 3) ** 0.5)
    assert result.low == pytest.approx(2.5 - 3 * (5 / 3) ** 0.5)


def test_signoffs_two_sample_figure_is_matched():
    # signoff sim printed mean minus 3 sigma of 367.74 mV for two read SNM samples of 452.44 and 504.68 mV
    assert mismatch.statistics([452.44, 504.68]).low == pytest.approx(367.74, abs=0.02)


@pytest.mark.parametrize("values", [[], [120.0], [100.0, float("nan")]])
def test_too_few_or_broken_samples_fail(values):
    with pytest.raises(MismatchError):
        mismatch.statistics(values)


def write_log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_a_sample_figure_is_read(tmp_path):
    log = write_log(tmp_path / "post.log", "state_mv = 1800.000\nbl_diff_mv = 1523.250\n")
    assert mismatch.sample_figure(log, "bl_diff_mv") == 1523.25


@pytest.mark.parametrize("text, message", [
    ("state_mv = 1800.000\n", "0 times"),
    ("bl_diff_mv = 1.0\nbl_diff_mv = 2.0\n", "2 times"),
    ("bl_diff_mv = fast\n", "not a number"),
    ("bl_diff_mv = nan\n", "not finite"),
])
def test_a_broken_sample_log_fails(tmp_path, text, message):
    log = write_log(tmp_path / "post.log", text)
    with pytest.raises(MismatchError, match=message):
        mismatch.sample_figure(log, "bl_diff_mv")


def test_a_missing_sample_fails(tmp_path):
    with pytest.raises(MismatchError, match="did not run"):
        mismatch.sample_figure(tmp_path / "post.log", "bl_diff_mv")


def fake_column(low_by_corner):
    def column(corners, count, config, progress=None):
        return {corner: mismatch.Statistics(count, low_by_corner[corner] + 30.0, 10.0) for corner in corners}
    return column


@pytest.mark.parametrize("lows, status", [
    ({"ss_cold": 100.1, "sf_cold": 250.0}, 0),
    ({"ss_cold": 99.9, "sf_cold": 250.0}, 1),
    ({"ss_cold": 250.0, "sf_cold": 99.9}, 1),
])
def test_the_check_sits_at_100_mv_at_either_corner(monkeypatch, capsys, lows, status):
    monkeypatch.setattr(mismatch, "column", fake_column(lows))
    assert cli.main(["mc", "column", "--samples", "40"]) == status
    assert ("missed" in capsys.readouterr().out) == bool(status)
