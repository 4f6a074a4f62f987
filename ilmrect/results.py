"""Sign-off run results"""

import csv
import re
import shlex
import tomllib
from pathlib import Path

from ilmrect import measure

CORNERS = ["tt", "ss_cold", "ff_hot"]
CELL_ORDER = ["rectifier", "limiter", "reference", "pgood", "loadswitch"]
TYPICAL = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CURVE_HEADER = ["dbm", "pce_pct", "vrec_v", "note"]
CURVE_POINTS = [("m15", -15), ("m12", -12), ("m9", -9), ("m6", -6), ("m3", -3), ("0", 0)]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# model bench figures, by whether they compare the model with the transistors
MODEL_FIGURES = {
    "t_pgood_us": False,
    "rf_pgood_edges": False,
    "pce_err_pp": True,
    "fit_residual_pp": True,
    "fit_residual_mv": True,
    "t_pgood_err_us": True,
}


class RunError(Exception):
    """A run folder or input file that cannot give the figure asked for."""


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise RunError(f"{where}: '{text}' is not a number") from error
    if value != value or value in (float("inf"), float("-inf")):
        raise RunError(f"{where}: '{text}' is not finite")
    return value


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from error


# configuration

def load_config(path, root=None):
    """Rows, benches and corners of a configuration, with its included files' entries first."""
    path = Path(path)
    root = Path(root) if root is not None else path.parent.parent
    config = {"spec": [], "bench": [], "corner": []}
    seen = set()

    def load(current, own):
        if current in seen:
            return
        seen.add(current)
        try:
            data = tomllib.loads(read_text(current))
        except tomllib.TOMLDecodeError as error:
            raise RunError(f"{current}: {error}") from error
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            load(root / name, False)
        for key in config:
            for entry in data.get(key, []):
                config[key].append(dict(entry, project=own))

    load(path, True)
    if not config["spec"]:
        raise RunError(f"{path} holds no [[spec]] rows")
    names = [row["name"] for row in config["spec"]]
    if len(names) != len(set(names)):
        raise RunError(f"{path} names a row twice")
    return config


def bench_option(config, bench, option):
    """A number passed to the bench's post script, such as --onset."""
    for entry in config["bench"]:
        if entry["name"] == bench:
            words = shlex.split(entry.get("post", ""))
            if option in words and words.index(option) + 1 < len(words):
                return parse_number(words[words.index(option) + 1], f"bench {bench} post {option}")
            raise RunError(f"bench {bench} passes no {option} to its post script")
    raise RunError(f"the configuration has no bench {bench}")


def row_corners(config, row):
    return row.get("corners", [corner["name"] for corner in config["corner"]])


# values.csv

def read_values(path):
    """Figures of values.csv by row, each as (where, value, unit)."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise RunError(f"{path} starts with {header}, expected {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise RunError(f"{path} line {number} has {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        values.setdefault(row, []).append((where, parse_number(value, f"{path} line {number}"), unit))
    if not values:
        raise RunError(f"{path} holds no figures")
    return values


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def case_folder(where):
    """Case folder of a values.csv place, as 'ff_hot cstore=10p sample 7' -> 'ff_hot_cstore_10p_sample_7'."""
    if "," in where:
        raise RunError(f"'{where}' is a statistic over samples, not one case")
    return re.sub(r"[ =]+", "_", where.strip())


def row_figures(values, name):
    if name not in values:
        raise RunError(f"the run has no figure for row {name}")
    return values[name]


def summarize(figures, corners, typical=TYPICAL):
    """Least, typical and greatest of a row's figures; typical is a (low, high) pair, or None off tt."""
    numbers = [value for _, value, _ in figures]
    if not numbers:
        raise RunError("a row with no figures")
    at_typical = [value for where, value, _ in figures if corner_of(where) == typical]
    if typical in corners and not at_typical:
        raise RunError(f"the row runs at {typical} but the run has no {typical} figure")
    if typical not in corners:
        middle = None
    else:
        middle = (min(at_typical), max(at_typical))
    missing = [corner for corner in corners if not any(corner_of(where) == corner for where, _, _ in figures)]
    if missing:
        raise RunError(f"the run has no figure at {', '.join(missing)}")
    return min(numbers), middle, max(numbers)


def worst_case(values, names, lowest=True):
    """Place and value of the least (or greatest) figure over several rows."""
    figures = [(where, value) for name in names for where, value, _ in row_figures(values, name)]
    pick = min if lowest else max
    return pick(figures, key=lambda item: item[1])


# status from the run's table

def read_status(path):
    """Met or missed, by the row's about text, from spec/table.md."""
    status = {}
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise RunError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise RunError(f"{path} has no Row and Status columns")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise RunError(f"{path}: cannot read the line '{line}'")
        about, text = cells[header.index("Row")], cells[header.index("Status")]
        found = re.match(r"^(met|missed)\b", text)
        if not found:
            raise RunError(f"{path}: unknown status '{text}' for '{about}'")
        words = [found.group(1)]
        words += [word for word in ("stretch", "pending") if word in text]
        if about in status:
            raise RunError(f"{path} lists '{about}' twice")
        status[about] = ", ".join(words)
    return status


# netlists

def extracted_cells(run):
    """Cells whose netlist in the run came from an extracted layout."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise RunError(f"{folder} is missing")
    cells = {}
    for path in folder.glob("*.spice"):
        name = path.name.removesuffix(".spice")
        if name.endswith(".schematic"):
            cells[name.removesuffix(".schematic")] = False
        else:
            cells[name] = True
    if not cells:
        raise RunError(f"{folder} holds no netlists")
    return cells


def instantiated_cells(deck, cells):
    """Cells placed anywhere in a run's deck, by the last word of each subcircuit call."""
    used = set()
    for line in read_text(deck).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1] in cells:
            used.add(words[-1])
    return used


def bench_cells(run, bench, cells):
    """Cells that a deck bench places, from the first of its run decks."""
    folder = Path(run) / "spec" / bench
    decks = sorted(folder.glob("*/run.sp"))
    if not decks:
        raise RunError(f"{folder} holds no run.sp")
    used = instantiated_cells(decks[0], cells)
    if not used:
        raise RunError(f"{decks[0]} places none of the cells {', '.join(sorted(cells))}")
    return used


def bench_netlist(run, bench, figure, cells):
    """Model, model against extracted, extracted CELLS or schematic, as the bench ran in this run."""
    if bench == "model":
        if figure not in MODEL_FIGURES:
            raise RunError(f"model figure {figure} is not known to be the model's own or a comparison")
        if not MODEL_FIGURES[figure]:
            return "model"
        return "model against " + ("extracted" if any(cells.values()) else "schematic")
    used = bench_cells(run, bench, cells)
    drawn = [cell for cell in CELL_ORDER if cell in used and cells[cell]]
    drawn += sorted(cell for cell in used if cells[cell] and cell not in CELL_ORDER)
    if not drawn:
        return "schematic"
    return "extracted " + join_words(drawn)


def join_words(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


# printed figures

def read_printed(path):
    """Figures printed as 'name = number' in a log, each name with its list of values."""
    figures = {}
    for line in read_text(path).splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures.setdefault(found.group(1), []).append(parse_number(found.group(2), f"{path}: {line.strip()}"))
    return figures


def printed(figures, name, path):
    if name not in figures:
        raise RunError(f"{path} prints no {name}")
    if len(figures[name]) != 1:
        raise RunError(f"{path} prints {name} {len(figures[name])} times")
    return figures[name][0]


def model_curve(run, corner):
    """The model's PCE curve at one corner, and its loaded VREC where the run prints it."""
    path = Path(run) / "spec" / "model" / corner / "command.log"
    figures = read_printed(path)
    dbm = [level for _, level in CURVE_POINTS]
    pce = [printed(figures, f"pce_{name}_pct", path) for name, _ in CURVE_POINTS]
    vrec_names = [f"vrec_{name}_v" for name, _ in CURVE_POINTS]
    present = [name in figures for name in vrec_names]
    if any(present) and not all(present):
        raise RunError(f"{path} prints only part of the loaded VREC curve")
    vrec = [printed(figures, name, path) for name in vrec_names] if all(present) else None
    return {"dbm": dbm, "pce_pct": pce, "vrec_v": vrec}


# transistor curve

def read_curve(path):
    """The transistor PCE points of make curve: its run name and its rows."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#"):
        raise RunError(f"{path} must start with a '#' line naming its run")
    run_name = lines[0].lstrip("#").strip()
    if not run_name:
        raise RunError(f"{path} names no run in its first line")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != CURVE_HEADER:
        raise RunError(f"{path} has the header {header}, expected {','.join(CURVE_HEADER)}")
    points = []
    for number, fields in enumerate(reader, start=3):
        if not fields:
            continue
        if len(fields) != len(CURVE_HEADER):
            raise RunError(f"{path} line {number} has {len(fields)} fields, expected {len(CURVE_HEADER)}")
        where = f"{path} line {number}"
        points.append({
            "dbm": parse_number(fields[0], where),
            "pce_pct": parse_number(fields[1], where),
            "vrec_v": parse_number(fields[2], where),
            "note": fields[3].strip(),
        })
    if not points:
        raise RunError(f"{path} holds no points")
    return run_name, points


# weak field

def weak_field(run, config, corner):
    """Band and shortest burst of the weakfeed bench at one corner, checked against what the run printed."""
    folder = Path(run) / "spec" / "weakfeed" / corner
    stop = bench_option(config, "weakfeed", "--stop")
    try:
        wave = measure.read_waveform(folder / "weakfeed.dat", measure.COLUMNS["weakfeed"])
        figures = measure.weakfeed(wave, stop)
    except measure.MeasureError as error:
        raise RunError(f"weakfeed at {corner}: {error}") from error
    logged = read_printed(folder / "post.log")
    for name, values in logged.items():
        value = figures.get(name)
        if value is None or abs(value - values[0]) > 1e-5 * max(1.0, abs(value)):
            raise RunError(f"{folder / 'post.log'} prints {name} = {values[0]:g}, "
                           f"but the measurement now gives {value}")
    if "band_mv" not in logged:
        raise RunError(f"{folder / 'post.log'} prints no band_mv")
    if "burst_us" not in figures:
        raise RunError(f"PGOOD did not duty-cycle in the weak field at {corner}, so there is no burst")
    return figures
