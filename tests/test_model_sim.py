"""Tests of the model runs as the benches call them."""

import stat

import pytest

import model_sim

FAKE = """#!/bin/sh
echo "botaq_model: $1"
case "$1" in
  +mode=convert) echo "code = 12"; echo "code = 700" ;;
  +mode=dnl) echo "dnl_mid_rms_lsb = 0.081" ;;
  +mode=bad) echo "dnl_mid_rms_lsb = nan0x" ;;
  *) echo "FATAL: no such mode" >&2; exit 1 ;;
esac
"""


@pytest.fixture
def fake_model(tmp_path, monkeypatch):
    path = tmp_path / "botaq_model"
    path.write_text(FAKE)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(model_sim, "MODEL", path)
    return path


def test_figures_and_codes(fake_model, tmp_path):
    print("figures and codes read from a model run")
    values = model_sim.figures(model_sim.run("dnl", tmp_path / "p", tmp_path / "run"))
    assert model_sim.figure(values, "dnl_mid_rms_lsb") == pytest.approx(0.081)
    assert model_sim.convert(tmp_path / "p", [0.1, -0.2], tmp_path / "run") == [12, 700]
    assert (tmp_path / "run" / "inputs.txt").read_text().count("\n") == 2


def test_missing_figure_and_count(fake_model, tmp_path):
    print("a figure that was not printed and a short list of codes")
    with pytest.raises(model_sim.ModelError, match="no sndr_db"):
        model_sim.figure({}, "sndr_db")
    with pytest.raises(model_sim.ModelError, match="2 of 3"):
        model_sim.convert(tmp_path / "p", [0.1, 0.2, 0.3], tmp_path / "run")


def test_failed_and_garbled_runs(fake_model, tmp_path):
    print("a failing run and a garbled figure")
    with pytest.raises(model_sim.ModelError, match="failed"):
        model_sim.run("sndr", tmp_path / "p", tmp_path / "run")
    with pytest.raises(model_sim.ModelError, match="not a number"):
        model_sim.figures(model_sim.run("bad", tmp_path / "p", tmp_path / "run"))


def test_missing_model(tmp_path, monkeypatch):
    print("no model built")
    monkeypatch.setattr(model_sim, "MODEL", tmp_path / "none")
    with pytest.raises(model_sim.ModelError, match="make model"):
        model_sim.run("dnl", tmp_path / "p", tmp_path / "run")
