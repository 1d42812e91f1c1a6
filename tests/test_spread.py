import math

import pytest

from caplib import spread

REPORT = ("Mismatch at tt, seeds 1 to 20: det minus ref sigma 1.02 mV, 2.61 mV of amplitude at 0.390 mV/mV; "
          "with the error amplifier's 0.7 mV, 3.17 mV (budget 4 mV)\n")


def values_csv(path, values, row="amplitude_mismatch"):
    lines = ["row,where,value,unit,netlist", "amplitude,tt,175.0,mV,schematic"]
    lines += [f"{row},tt sample {index + 1},{value},mV,schematic" for index, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def with_spread(target, count=20):
    """Values around 175 mV whose sample standard deviation is exactly target."""
    pattern = [(-1) ** index for index in range(count)]
    scale = target / math.sqrt(sum(value * value for value in pattern) / (count - 1))
    return [175.0 + scale * value for value in pattern]


@pytest.fixture
def report(tmp_path):
    path = tmp_path / "detector.txt"
    path.write_text("Detector sizing\n" + REPORT)
    return path


def test_a_spread_by_hand(tmp_path, report):
    # 174, 176, 175, 175: mean 175, squares 1 + 1 + 0 + 0 over 3, sigma 0.8165
    result = spread.compare(0.8, spread.samples(values_csv(tmp_path / "v.csv", [174, 176, 175, 175])))
    assert result[0] == pytest.approx(math.sqrt(2 / 3))
    assert result[1] == pytest.approx(math.sqrt(2 / 3) / 0.8)
    assert spread.predicted(report) == 3.17


@pytest.mark.parametrize("ratio,passes", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_factor_of_one_and_a_half_either_way(tmp_path, report, ratio, passes):
    values = spread.samples(values_csv(tmp_path / "v.csv", with_spread(3.17 * ratio)))
    if passes:
        assert spread.compare(3.17, values)[1] == pytest.approx(ratio)
    else:
        with pytest.raises(spread.SpreadError, match="outside"):
            spread.compare(3.17, values)


def test_only_the_mismatch_row_is_taken(tmp_path):
    path = values_csv(tmp_path / "v.csv", [170.0, 180.0])
    assert spread.samples(path) == [170.0, 180.0]


@pytest.mark.parametrize("text,match", [
    (None, "cannot be read"),
    ("", "no row, where and value"),
    ("row,where,value\namplitude_mismatch,tt sample 1,abc\namplitude_mismatch,tt sample 2,1\n", "not a number"),
    ("row,where,value\namplitude_mismatch,tt sample 1,nan\namplitude_mismatch,tt sample 2,1\n", "nan"),
    ("row,where,value\namplitude_mismatch,tt sample 1,175\n", "1 amplitude_mismatch samples"),
    ("row,where,value\namplitude,tt,175\n", "0 amplitude_mismatch samples"),
])
def test_garbled_or_missing_values_fail(tmp_path, text, match):
    path = tmp_path / "v.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spread.SpreadError, match=match):
        spread.samples(path)


@pytest.mark.parametrize("text,match", [
    (None, "cannot be read"),
    ("no mismatch here\n", "found 0"),
    (REPORT + REPORT, "found 2"),
    (REPORT.replace("3.17 mV (budget", "x.y mV (budget"), "not a number"),
    (REPORT.replace("3.17 mV (budget", "0 mV (budget"), "sigma is 0"),
])
def test_garbled_or_missing_report_fails(tmp_path, text, match):
    path = tmp_path / "detector.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spread.SpreadError, match=match):
        spread.predicted(path)


def test_command_exits_non_zero_on_a_failure(tmp_path, report, capsys):
    assert spread.main([str(values_csv(tmp_path / "v.csv", with_spread(3.17))), str(report)]) == 0
    assert "3.17 mV" in capsys.readouterr().out
    assert spread.main([str(values_csv(tmp_path / "w.csv", with_spread(6.0))), str(report)]) == 1
    assert "outside" in capsys.readouterr().err
