from pathlib import Path

from caplib import runfolder


def test_a_given_file_wins(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/nokit/run")
    assert runfolder.path("own.raw", "osc.raw") == Path("own.raw")


def test_the_run_folder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/nokit/run")
    assert runfolder.path(None, "osc.raw") == Path("/nokit/run/osc.raw")


def test_neither(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert runfolder.path(None, "run.log") is None
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert runfolder.path(None, "run.log") is None
