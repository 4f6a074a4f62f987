"""Datasheet plots"""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ilmrect import characteristics, measure, results  # noqa: E402
from ilmrect.results import RunError  # noqa: E402

PLOTS = ["pce_curve", "wakeup", "pgood_transfer", "loop_gain", "weakfeed", "characteristics"]
MAX_BYTES = 200_000
CORNER_STYLES = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOOP_ROWS = ["limiter_stability", "limiter_stability_open"]
REFERENCE_COLUMNS = ["time", "v(xmacro.vref)", "v(xmacro.refok)"]
LOOP_COLUMNS = ["frequency", "gain_db", "phase_deg"]


class Context:
    """What every plot reads from the run."""

    def __init__(self, run, name, config_path, curve):
        self.run = Path(run)
        self.name = name
        self.curve = curve
        self.config_path = config_path
        if not self.run.is_dir():
            raise RunError(f"the run folder {self.run} does not exist")
        self.config = results.load_config(config_path)
        self.values = results.read_values(self.run / "spec" / "values.csv")
        self.cells = results.extracted_cells(self.run)

    def case(self, bench, where):
        folder = self.run / "spec" / bench / results.case_folder(where)
        if not folder.is_dir():
            raise RunError(f"{folder} is missing")
        return folder

    def source(self, bench):
        """Words for the netlists behind a deck bench's waveforms."""
        used = results.bench_cells(self.run, bench, self.cells)
        order = [cell for cell in results.CELL_ORDER if cell in used]
        drawn = [characteristics.CELL_WORDS[cell] for cell in order if self.cells[cell]]
        others = [characteristics.CELL_WORDS[cell] for cell in order if not self.cells[cell]]
        parts = []
        if drawn:
            parts.append(f"extracted {results.join_words(drawn)}")
        if others:
            parts.append(f"schematic {results.join_words(others)}")
        return "transistors: " + ", ".join(parts)


def read_wave(path, columns):
    try:
        return measure.read_waveform(path, columns)
    except measure.MeasureError as error:
        raise RunError(str(error)) from error


def finish(figure, caption, path):
    """Put the caption under the plot and write a PNG within the size limit."""
    wrapped = "\n".join(textwrap.wrap(caption, 118))
    lines = wrapped.count("\n") + 1
    figure.text(0.01, 0.01, wrapped, fontsize=7, va="bottom", ha="left")
    height = figure.get_size_inches()[1]
    figure.tight_layout(rect=(0, (0.125 * lines + 0.1) / height, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise RunError(f"{path} is {size} bytes, over the {MAX_BYTES} byte limit")
    print(f"plots: wrote {path} ({size // 1000} kB)")


# PCE and VREC against delivered power

def draw_pce_curve(context, path):
    figure, (pce_axes, vrec_axes) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    notes = []

    # draw the model at each corner
    missing_vrec = []
    for corner in results.CORNERS:
        curve = results.model_curve(context.run, corner)
        color = CORNER_STYLES[corner]
        pce_axes.plot(curve["dbm"], curve["pce_pct"], "o-", color=color, label=f"model, {corner}")
        if curve["vrec_v"] is None:
            missing_vrec.append(corner)
        else:
            vrec_axes.plot(curve["dbm"], curve["vrec_v"], "o-", color=color, label=f"model, {corner}")
    if missing_vrec:
        notes.append(f"This run prints no loaded VREC for the model at {', '.join(missing_vrec)}, "
                     "so the lower panel lacks those curves.")

    # add the transistor points
    if context.curve:
        curve_run, points = results.read_curve(context.curve)
        dbm = [point["dbm"] for point in points]
        pce_axes.plot(dbm, [point["pce_pct"] for point in points], "ks", label="transistors, tt")
        vrec_axes.plot(dbm, [point["vrec_v"] for point in points], "ks", label="transistors, tt")
        for point in points:
            if point["note"]:
                pce_axes.annotate(point["note"], (point["dbm"], point["pce_pct"]), fontsize=6,
                                  xytext=(4, -10), textcoords="offset points")
        notes.append(f"Squares: transistors at tt from make curve ({curve_run}).")
    else:
        notes.append("No transistor curve was given, so no transistor points are drawn.")

    pce_axes.set_ylabel("PCE (%)")
    pce_axes.set_title("PCE and loaded VREC against delivered power, 15 kohm parallel 10 pF")
    vrec_axes.set_ylabel("VREC (V)")
    vrec_axes.set_xlabel("Delivered power (dBm)")
    for axes in (pce_axes, vrec_axes):
        axes.grid(True, alpha=0.3)
        if axes.get_legend_handles_labels()[0]:
            axes.legend(fontsize=7)
    caption = (f"Run: {context.name}. Lines: the Verilog-A model, fitted at each corner in that run "
               f"(model bench). " + " ".join(notes))
    finish(figure, caption, path)


# wake-up at the worst corner

def draw_wakeup(context, path):
    where, t_pgood = results.worst_case(context.values, ["wakeup_time"], lowest=False)
    folder = context.case("wakeup", where)
    wave = read_wave(folder / "wakeup.dat", measure.COLUMNS["wakeup"])
    onset = results.bench_option(context.config, "wakeup", "--onset")
    time = 1e6 * wave["time"]

    figure, (rail_axes, logic_axes) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    rail_axes.plot(time, wave["v(vrec)"], label="VREC")
    rail_axes.plot(time, wave["v(vout)"], label="VOUT")
    logic_axes.plot(time, wave["v(pgood)"], label="PGOOD", color="tab:red")
    note = ""
    reference_path = folder / "wakeup_reference.dat"
    if reference_path.exists():
        reference = read_wave(reference_path, REFERENCE_COLUMNS)
        rail_axes.plot(1e6 * reference["time"], reference["v(xmacro.vref)"], label="VREF")
        logic_axes.plot(1e6 * reference["time"], reference["v(xmacro.refok)"], label="REFOK", color="tab:purple")
    else:
        note = " The wakeup bench of this run recorded no VREF or REFOK, so they are not drawn."

    # mark the PGOOD rise that the run measured
    moment = 1e6 * onset + t_pgood
    for axes in (rail_axes, logic_axes):
        axes.axvline(moment, color="gray", linestyle=":")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="upper left")
        axes.set_ylabel("V")
    logic_axes.annotate(f"PGOOD {t_pgood:.2f} us after onset", (moment, 0.2), xytext=(-120, 0),
                        textcoords="offset points", fontsize=7)
    rail_axes.set_title(f"Wake-up from a -6 dBm onset, 100 pF storage, {where}")
    logic_axes.set_xlabel("Time (us)")
    caption = (f"Run: {context.name}. Wakeup bench at {where}, the corner with the latest PGOOD; "
               f"{context.source('wakeup')}.{note}")
    finish(figure, caption, path)


# power-good transfer

def draw_pgood_transfer(context, path):
    folder = context.case("threshold", results.TYPICAL)
    wave = read_wave(folder / "threshold.dat", measure.COLUMNS["threshold"])
    vrise = dict((results.corner_of(where), value) for where, value, _ in
                 results.row_figures(context.values, "pgood_rise"))
    vfall = dict((results.corner_of(where), value) for where, value, _ in
                 results.row_figures(context.values, "pgood_fall"))
    if results.TYPICAL not in vrise or results.TYPICAL not in vfall:
        raise RunError("the run has no tt figure for pgood_rise or pgood_fall")

    # split the triangle at its peak
    peak = int(np.argmax(wave["v(vrec)"]))
    if peak < 2 or peak > len(wave["time"]) - 3:
        raise RunError(f"{folder / 'threshold.dat'} is not a VREC triangle")
    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.plot(wave["v(vrec)"][:peak + 1], wave["v(pgood)"][:peak + 1], label="VREC rising")
    axes.plot(wave["v(vrec)"][peak:], wave["v(pgood)"][peak:], "--", label="VREC falling")
    rise, fall = vrise[results.TYPICAL], vfall[results.TYPICAL]
    axes.axvline(rise, color="tab:blue", linestyle=":")
    axes.axvline(fall, color="tab:orange", linestyle=":")
    top = float(np.max(wave["v(pgood)"]))
    axes.annotate(f"VRISE {rise:.3f} V", (rise, 0.5 * top), xytext=(5, 0), textcoords="offset points", fontsize=8)
    axes.annotate(f"VFALL {fall:.3f} V", (fall, 0.3 * top), xytext=(-75, 0), textcoords="offset points", fontsize=8)
    axes.set_xlabel("VREC (V)")
    axes.set_ylabel("PGOOD (V)")
    axes.set_title(f"Power-good transfer at tt, hysteresis {1e3 * (rise - fall):.0f} mV")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    caption = f"Run: {context.name}. Threshold bench at tt, 25 mV/us VREC triangle; {context.source('threshold')}."
    finish(figure, caption, path)


# limiter loop gain

def draw_loop_gain(context, path):
    where, margin = results.worst_case(context.values, LOOP_ROWS, lowest=True)
    folder = context.case("loop", where)
    wave = read_wave(folder / "loop.dat", LOOP_COLUMNS)
    frequency = wave["frequency"]

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    gain_axes.semilogx(frequency, wave["gain_db"])
    phase_axes.semilogx(frequency, wave["phase_deg"])
    gain_axes.axhline(0, color="gray", linestyle=":")
    phase_axes.axhline(-180, color="gray", linestyle=":")

    # mark the crossover, where the phase margin is read
    below = np.nonzero(wave["gain_db"] <= 0)[0]
    if len(below) and below[0] > 0:
        index = below[0]
        crossover = float(np.interp(0, [wave["gain_db"][index], wave["gain_db"][index - 1]],
                                    [frequency[index], frequency[index - 1]]))
        for axes in (gain_axes, phase_axes):
            axes.axvline(crossover, color="gray", linestyle="--")
        phase_axes.annotate(f"phase margin {margin:.1f} deg", (crossover, -180 + margin),
                            xytext=(8, 0), textcoords="offset points", fontsize=8)
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title(f"Limiter loop gain at its least phase margin\n{where}", fontsize=11)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    caption = (f"Run: {context.name}. Loop bench at {where}, the case with the least phase margin over "
               f"the rows {' and '.join(LOOP_ROWS)}; {context.source('loop')}.")
    finish(figure, caption, path)


# weak-field band

def draw_weakfeed(context, path):
    folder = context.case("weakfeed", results.TYPICAL)
    wave = read_wave(folder / "weakfeed.dat", measure.COLUMNS["weakfeed"])
    band = results.weak_field(context.run, context.config, results.TYPICAL)
    time = 1e6 * wave["time"]

    figure, (rail_axes, logic_axes) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    # shade the climb through the band, by the open-circuit level
    stop = results.bench_option(context.config, "weakfeed", "--stop")
    climb = wave["time"] <= stop
    inside = time[climb][(wave["v(open)"][climb] >= band["band_low_v"]) & (wave["v(open)"][climb] <= band["band_high_v"])]
    if not len(inside):
        raise RunError("the open-circuit level never passes through the band")
    for axes in (rail_axes, logic_axes):
        axes.axvspan(inside[0], inside[-1], color="gold", alpha=0.3,
                     label=f"band, {band['band_low_v']:.3f} to {band['band_high_v']:.3f} V open-circuit")
    rail_axes.plot(time, wave["v(open)"], label="open-circuit level")
    rail_axes.plot(time, wave["v(vrec)"], label="VREC")
    rail_axes.plot(time, wave["v(vout)"], label="VOUT")
    logic_axes.plot(time, wave["v(pgood)"], color="tab:red", label="PGOOD")
    for axes in (rail_axes, logic_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="center right")
        axes.set_ylabel("V")
    rail_axes.set_title(f"Weak field at tt, shortest PGOOD burst {band['burst_us']:.2f} us")
    logic_axes.set_xlabel("Time (us)")
    caption = (f"Run: {context.name}. Weakfeed bench at tt, a Norton feed whose open-circuit level is swept "
               f"through the band where PGOOD duty-cycles; {context.source('weakfeed')}.")
    finish(figure, caption, path)


def write_characteristics(context, path):
    text = characteristics.render(context.run, context.name, context.config_path)
    Path(path).write_text(text)
    print(f"plots: wrote {path}")


DRAW = {
    "pce_curve": draw_pce_curve,
    "wakeup": draw_wakeup,
    "pgood_transfer": draw_pgood_transfer,
    "loop_gain": draw_loop_gain,
    "weakfeed": draw_weakfeed,
    "characteristics": write_characteristics,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilmrect.plots",
                                     description="Datasheet plots and characteristics table from a sign-off run.")
    parser.add_argument("--run", required=True, help="run folder, as build/signoff/ilmrect")
    parser.add_argument("--name", required=True, help="words naming the run, for the captions")
    parser.add_argument("--config", default="signoff/ilmrect.toml")
    parser.add_argument("--curve", default="", help="transistor PCE curve of make curve; empty for none")
    parser.add_argument("--doc", default="doc", help="folder for the PNG files and characteristics.rst")
    parser.add_argument("--only", action="append", choices=PLOTS, help="draw only this, may be repeated")
    args = parser.parse_args(argv)
    if not args.name.strip():
        parser.error("--name must name the run")

    try:
        context = Context(args.run, args.name.strip(), args.config, args.curve)
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # draw each one, and report every failure at the end
    failed = []
    for name in args.only or PLOTS:
        suffix = ".rst" if name == "characteristics" else ".png"
        path = Path(args.doc) / f"{name}{suffix}"
        print(f"plots: {name} from {context.run}")
        try:
            DRAW[name](context, path)
        except RunError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: failed to make {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
