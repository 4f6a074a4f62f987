"""Each bench deck writes the columns that its measurement reads."""
import re
import shlex
import tomllib
from pathlib import Path

import pytest

from ilmrect import measure

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted((ROOT / "signoff").rglob("*.toml"))


def measured_benches():
    """(config, bench name, deck, kind, files) for every bench whose post runs ilmrect.measure."""
    found = []
    for config in CONFIGS:
        data = tomllib.loads(config.read_text())
        for bench in data.get("bench", []):
            words = shlex.split(bench.get("post", ""))
            if "ilmrect.measure" not in words:
                continue
            kind, file = words[words.index("ilmrect.measure") + 1:][:2]
            files = [file]
            if "--ramp" in words:
                files.append(words[words.index("--ramp") + 1])
            found.append((config.name, bench["name"], ROOT / bench["deck"], kind, files))
    return found


def written_columns(deck, file):
    """The vectors of every wrdata line of the deck that writes file."""
    lines = [line.split() for line in deck.read_text().splitlines()]
    return [words[2:] for words in lines if words[:2] == ["wrdata", file]]


def test_some_benches_are_measured():
    kinds = {kind for _, _, _, kind, _ in measured_benches()}
    assert {"pce", "clamp", "wakeup"} <= kinds


@pytest.mark.parametrize("config,name,deck,kind,files", measured_benches(),
                         ids=[f"{c}:{n}" for c, n, _, _, _ in measured_benches()])
def test_deck_writes_the_measured_columns(config, name, deck, kind, files):
    for file in files:
        writes = written_columns(deck, file)
        assert writes, f"{deck.name} never writes {file}"
        for columns in writes:
            assert ["time"] + columns == measure.COLUMNS[kind], f"{deck.name} writes {file} with {columns}"
