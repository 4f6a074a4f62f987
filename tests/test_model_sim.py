"""Model fit runner tests"""

import pytest

from ilmrect.model import sim


def test_corner_needs_signoff_environment(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(sim.SimulationError, match="not run by signoff"):
        sim.Corner.from_environment()


def test_corner_refuses_missing_netlist(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(sim.SimulationError, match="missing"):
        sim.Corner.from_environment()


def test_garbled_waveform_fails(tmp_path):
    corner = sim.Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", tmp_path)
    (tmp_path / "run.dat").write_text("time v(vrec)\n0 1\n1e-9 oops\n2e-9 1\n")
    with pytest.raises(sim.SimulationError, match="not numeric"):
        corner.read("run.dat", ["time", "v(vrec)"])


def test_missing_compiled_model_fails(tmp_path):
    corner = sim.Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(sim.SimulationError, match="make model"):
        corner.osdi_lines()
