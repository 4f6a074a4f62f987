"""ngspice runs of the compiled model for the tests"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model"


def run_modules(tmp_path, modules, lines, control):
    """Run a deck on compiled modules and return its log; a missing module or a failed run fails the test."""
    for module in modules:
        if not (MODEL / f"{module}.osdi").is_file():
            pytest.fail(f"{MODEL / module}.osdi is missing: run make model first")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join([*lines, ".control", *[f"pre_osdi {MODEL / module}.osdi" for module in modules],
                               control, ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "too small" not in log.lower() and "error" not in log.lower(), log
    return log


def printed(log, name):
    for line in log.splitlines():
        if line.strip().startswith(name) and "=" in line:
            return float(line.split("=")[1].split()[0])
    raise AssertionError(f"{name} not printed:\n{log}")
