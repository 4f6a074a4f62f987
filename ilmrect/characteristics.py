"""Characteristics table"""

from pathlib import Path

from ilmrect import results
from ilmrect.results import RunError

# Conditions of a bench that its rows' about texts leave out. The threshold
# bench's VREC triangle (bench/threshold.spice) climbs and falls at 25 mV/us,
# so each threshold carries the comparator's delay.
BENCH_CONDITIONS = {
    "threshold": "read on a 25 mV/us VREC triangle, which includes the comparator's delay",
}

CELL_WORDS = {
    "rectifier": "rectifier",
    "limiter": "limiter",
    "reference": "reference",
    "pgood": "power-good cell",
    "loadswitch": "load switch",
}


def format_number(value, unit=""):
    """Four significant figures, whole numbers from 10000 up; counts as integers."""
    if not unit and float(value).is_integer():
        return str(int(value))
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def format_span(low, high, unit=""):
    if low == high:
        return format_number(low, unit)
    return f"{format_number(low, unit)} to {format_number(high, unit)}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise RunError(f"row {row['name']} has no limit")
    if low is not None and high is not None:
        text = f"exactly {format_number(low)}" if low == high else f"{format_number(low)} to {format_number(high)}"
    elif low is not None:
        text = f"at least {format_number(low)}"
    else:
        text = f"at most {format_number(high)}"
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("project"):
        text += " (project row)"
    return text


def netlist_sentence(cells):
    order = results.CELL_ORDER + sorted(set(cells) - set(results.CELL_ORDER))
    extracted = [CELL_WORDS.get(cell, cell) for cell in order if cells.get(cell) is True]
    schematic = [CELL_WORDS.get(cell, cell) for cell in order if cells.get(cell) is False]
    if not extracted:
        return "Every cell was simulated from its schematic in this run."
    sentence = (f"In this run the {results.join_words(extracted)} were simulated from their extracted layouts "
                "in every bench that places them")
    if schematic:
        sentence += f", and the {results.join_words(schematic)} from their schematics"
    return sentence + ". \"Model against extracted\" compares the Verilog-A model with those transistors."


def characteristic_rows(run, config, values, status, cells):
    """One entry a row with figures, in the order of the configuration's benches."""
    benches = [bench["name"] for bench in config["bench"]]
    known = {row["name"] for row in config["spec"]}
    stray = sorted(set(values) - known)
    if stray:
        raise RunError(f"the run has figures for rows the configuration lacks: {', '.join(stray)}")

    entries = []
    for row in config["spec"]:
        bench, figure = row["figure"].split(".", 1)
        if bench not in benches:
            raise RunError(f"row {row['name']} names the bench {bench}, which the configuration lacks")
        figures = results.row_figures(values, row["name"])
        corners = results.row_corners(config, row)
        try:
            least, typical, greatest = results.summarize(figures, corners)
        except RunError as error:
            raise RunError(f"row {row['name']}: {error}") from error
        unit = row.get("unit", "")
        if row["about"] not in status:
            raise RunError(f"the run's table has no status for row {row['name']}")
        entries.append({
            "order": benches.index(bench),
            "name": row["name"],
            "about": ", ".join([row["about"]] + ([BENCH_CONDITIONS[bench]] if bench in BENCH_CONDITIONS else [])),
            "limit": limit_text(row),
            "least": format_number(least, unit),
            "typical": format_span(*typical, unit) if typical else f"({', '.join(corners)} only)",
            "greatest": format_number(greatest, unit),
            "unit": unit,
            "status": status[row["about"]],
            "bench": bench,
            "netlist": results.bench_netlist(run, bench, figure, cells),
        })
    entries.sort(key=lambda entry: entry["order"])
    return entries


def per_corner(values, name):
    """The one figure a corner of a row, for the side-by-side tables."""
    figures = results.row_figures(values, name)
    found = {}
    for where, value, _ in figures:
        corner = results.corner_of(where)
        if corner in found:
            raise RunError(f"row {name} has more than one figure at {corner}")
        found[corner] = value
    missing = [corner for corner in results.CORNERS if corner not in found]
    if missing:
        raise RunError(f"row {name} has no figure at {', '.join(missing)}")
    return [found[corner] for corner in results.CORNERS]


def model_printed(run, name):
    figures = []
    for corner in results.CORNERS:
        path = Path(run) / "spec" / "model" / corner / "command.log"
        figures.append(results.printed(results.read_printed(path), name, path))
    return figures


def comparison_rows(run, values, cells):
    wakeup_netlist = results.bench_netlist(run, "wakeup", "t_pgood_us", cells)
    pce_netlist = results.bench_netlist(run, "pce", "pce_pct", cells)
    return [
        ["PGOOD after a -6 dBm onset, 100 pF, transistors", "us", per_corner(values, "wakeup_time"),
         "wakeup", wakeup_netlist],
        ["Same, model", "us", per_corner(values, "wakeup_model"), "model", "model"],
        ["PCE at -6 dBm into 15 kohm parallel 10 pF, transistors", "%", per_corner(values, "pce"),
         "pce", pce_netlist],
        ["Same, model", "%", model_printed(run, "pce_model_pct"), "model", "model"],
    ]


def weak_field_rows(run, config):
    rows = []
    for corner in results.CORNERS:
        figures = results.weak_field(run, config, corner)
        rows.append([corner, figures["band_low_v"], figures["band_high_v"], figures["band_mv"], figures["burst_us"]])
    return rows


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def render(run, run_name, config_path, root=None):
    """The text of characteristics.rst for one run."""
    run = Path(run)
    config = results.load_config(config_path, root)
    values = results.read_values(run / "spec" / "values.csv")
    status = results.read_status(run / "spec" / "table.md")
    cells = results.extracted_cells(run)

    print(f"plots: characteristics of {len(config['spec'])} rows from {run}")
    entries = characteristic_rows(run, config, values, status, cells)
    lines = [
        f".. Generated by make plots from this run: {run_name}. Do not edit by hand.",
        "",
        f"The figures in these tables come from one run ({run_name}). Least and greatest are taken over the "
        "corners, cases and mismatch samples of each row, and typical is the figure at tt (a span where tt "
        "has several cases). A mismatch row that is judged on 3 sigma gives the mean less and plus "
        "3 sigma. " + netlist_sentence(cells),
        "",
    ]
    header = ["Parameter", "Limit", "Least", "Typical", "Greatest", "Unit", "Status", "Bench", "Netlist"]
    table = [[entry[key] or "\\-" for key in ("about", "limit", "least", "typical", "greatest", "unit",
                                               "status", "bench", "netlist")] for entry in entries]
    lines += list_table("Electrical characteristics", header, table, [30, 12, 7, 9, 7, 5, 7, 7, 10])

    print("plots: wake-up and PCE, transistors against the model")
    comparison = [[label, unit] + [format_number(value, unit) for value in figures] + [bench, netlist]
                  for label, unit, figures, bench, netlist in comparison_rows(run, values, cells)]
    lines += [""]
    lines += list_table("Transistors against the model", ["Figure", "Unit"] + results.CORNERS + ["Bench", "Netlist"],
                        comparison, [36, 6, 8, 8, 8, 8, 12])

    print("plots: weak-field band")
    weak = [[corner, format_number(low), format_number(high), format_number(width), format_number(burst)]
            for corner, low, high, width, burst in weak_field_rows(run, config)]
    lines += [""]
    lines += list_table("Weak-field band in the feed's open-circuit level, weakfeed bench, "
                        + results.bench_netlist(run, "weakfeed", "", cells),
                        ["Corner", "Band from (V)", "Band to (V)", "Width (mV)", "Shortest burst (us)"],
                        weak, [12, 12, 12, 12, 16])
    return "\n".join(lines) + "\n"
