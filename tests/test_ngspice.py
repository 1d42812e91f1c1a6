from pathlib import Path

import pytest

from caplib import ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "colpitts.limits.toml"


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# CORNERS
def test_locked_corners():
    corners = ngspice.corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "slow_hot", "fast_cold"]
    slow = ngspice.corner_named(LIMITS, "slow_hot")
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap, slow.hbt) == ("ss", 1.14, 125, "wcs", "wcs", "wcs")
    assert ngspice.corner_named(LIMITS, "tt").hbt == "typ"
    with pytest.raises(ngspice.NgspiceError, match="no corner named 'nokit'"):
        ngspice.corner_named(LIMITS, "nokit")


@pytest.mark.parametrize("text,wanted", [
    (None, "cannot be read"),
    ("[[corner]\n", "not valid TOML"),
    ('kind = "analog"\n', "no \\[\\[corner\\]\\] tables"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n', "unreadable corner"),
    ('[[corner]]\nname = "x"\nprocess = "xx"\nvdd = 1.2\ntemp = 27\n', "unknown process 'xx'"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\ncap = "high"\n', "unknown cap 'high'"),
])
def test_bad_limits_fail(tmp_path, text, wanted):
    path = tmp_path / "limits.toml" if text is None else write(tmp_path, text)
    with pytest.raises(ngspice.NgspiceError, match=wanted):
        ngspice.corners(path)


def test_header_names_the_corner_libraries():
    text = ngspice.header(ngspice.corner_named(LIMITS, "fast_cold"), seed=7)
    for line in ("cornerMOSlv.lib mos_ff", "cornerRES.lib res_bcs", "cornerCAP.lib cap_bcs",
                 "cornerHBT.lib hbt_bcs", "cornerDIO.lib dio_ff", ".option seed=7", ".temp -40",
                 ".param vdd=1.26"):
        assert line in text


# DECKS
def test_compose_replaces_the_deck_parameter():
    deck = "title\n.param itail=0.6m\n.param kick=50f\nI1 a 0 {itail}\n.end\n"
    text = ngspice.compose(deck, ngspice.corner_named(LIMITS, "tt"), [], {"itail": "90u"})
    assert text.startswith("title\n* tt:")
    assert ".param itail=90u" in text and "itail=0.6m" not in text and ".param kick=50f" in text


def test_compose_refuses_a_parameter_set_twice():
    deck = "title\n.param itail=0.6m\n.param itail=0.5m\n.end\n"
    with pytest.raises(ngspice.NgspiceError, match="more than once"):
        ngspice.compose(deck, ngspice.corner_named(LIMITS, "tt"), [], {"itail": "90u"})


def test_figures_are_read_and_checked():
    output = "x = 1.5\nnoise\ny = 2e-3\nx = 3\n"
    assert ngspice.figures(output) == {"x": [1.5, 3.0], "y": [0.002]}
    assert ngspice.figure(output, "y") == pytest.approx(2e-3)
    with pytest.raises(ngspice.NgspiceError, match="found 2"):
        ngspice.figure(output, "x")
    with pytest.raises(ngspice.NgspiceError, match="found 0"):
        ngspice.figure(output, "z")
    with pytest.raises(ngspice.NgspiceError, match="not a finite number"):
        ngspice.figures("x = nan\n")


# RUNS
def test_a_run_with_the_kit_models(tmp_path):
    deck = ("divider\nV1 a 0 {vdd}\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
            "echo \"v_b = $&v(b)\"\n.endc\n.end\n")
    corner = ngspice.corner_named(LIMITS, "slow_hot")
    output = ngspice.run(ngspice.compose(deck, corner), tmp_path)
    assert ngspice.figure(output, "v_b") == pytest.approx(0.75 * 1.14, rel=1e-6)
    assert "analysis at TEMP = 125" in output
    assert "osdi" in (tmp_path / ".spiceinit").read_text()


def test_a_run_with_an_error_fails(tmp_path):
    deck = "broken\nX1 a 0 nosuchcell\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(ngspice.compose(deck, ngspice.corner_named(LIMITS, "tt")), tmp_path)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not on PATH"):
        ngspice.run("title\n.end\n", tmp_path)


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT"):
        ngspice.header(ngspice.corner_named(LIMITS, "tt"))
