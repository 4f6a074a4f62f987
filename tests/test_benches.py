"""Each bench deck writes the columns that its measurement reads."""
import shlex
from pathlib import Path

import pytest

from ilmrect import measure, results

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted(path for path in (ROOT / "signoff").rglob("*.toml") if not path.name.endswith(".limits.toml"))


def measured_benches():
    """(config, bench name, deck, kind, files) for every bench whose post runs ilmrect.measure."""
    found = []
    for config in CONFIGS:
        benches = [bench for bench in results.load_config(config, ROOT)["bench"] if bench["project"]]
        for bench in benches:
            words = shlex.split(bench.get("post", ""))
            if "ilmrect.measure" not in words:
                continue
            kind, file = words[words.index("ilmrect.measure") + 1:][:2]
            files = [file]
            if "--ramp" in words:
                files.append(words[words.index("--ramp") + 1])
            found.append((config.name, bench["name"], ROOT / bench["deck"], kind, files))
    return found


MEASURED = measured_benches()


def written_columns(deck, file):
    """The vectors of every wrdata line of the deck that writes file."""
    lines = [line.split() for line in deck.read_text().splitlines()]
    return [words[2:] for words in lines if words[:2] == ["wrdata", file]]


def test_some_benches_are_measured():
    kinds = {kind for _, _, _, kind, _ in MEASURED}
    assert {"pce", "clamp", "wakeup"} <= kinds


@pytest.mark.parametrize("config,name,deck,kind,files", MEASURED, ids=[f"{c}:{n}" for c, n, _, _, _ in MEASURED])
def test_deck_writes_the_measured_columns(config, name, deck, kind, files):
    for file in files:
        writes = written_columns(deck, file)
        assert writes, f"{deck.name} never writes {file}"
        for columns in writes:
            assert ["time"] + columns == measure.COLUMNS[kind], f"{deck.name} writes {file} with {columns}"
