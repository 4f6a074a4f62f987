"""PCE curve of the transistor pce bench"""

import argparse
import datetime
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ilmrect.measure import PIN_TOLERANCE_DB

POINTS_DBM = (-15, -10, -6, -3, 0)
CONFIG = "signoff/ilmrect.toml"
CORNER = "tt"
EXTRACTED = ("rectifier", "limiter")
HEADER = "dbm,pce_pct,vrec_v,note"

# Length of the settling trial where the limiter clamps. At tt the loop pulls
# VREC down with a time constant of about 2.4 us at 0 dBm and 4.9 us at -3 dBm.
SETTLE_S = {-3: 17e-6, 0: 12e-6}


class CurveError(Exception):
    """A run folder that can't be read as a curve point."""


@dataclass
class Point:
    dbm: float
    pce_pct: float = None
    vrec_v: float = None
    note: str = ""
    cpu_seconds: float = 0.0

    @property
    def missed(self):
        return self.pce_pct is None


def label(dbm):
    return "0" if dbm == 0 else f"{'m' if dbm < 0 else 'p'}{abs(dbm):g}"


def parse_post(text):
    """Figures of a pce post log, or the measurement's reason for giving none."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("measure pce: "):
            return {}, line[len("measure pce: "):].strip()
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError as error:
                raise CurveError(f"post log line {number} is not a number: {line.strip()}") from error
    missing = [name for name in ("pce_pct", "vrec_v", "pin_dbm") if name not in figures]
    if missing:
        raise CurveError(f"post log gives neither a reason nor {' '.join(missing)}")
    return figures, ""


def check_extracted(cells):
    """Refuse a run whose cell netlist does not hold the extracted rectifier and limiter."""
    try:
        text = cells.read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"cannot read {cells}: {error.strerror}") from error
    for cell in EXTRACTED:
        if f"* {cell}, extracted by Magic" not in text:
            raise CurveError(f"{cells} does not hold the extracted {cell}")


def read_point(dbm, folder):
    """One curve point from the signoff sim run folder of the pce bench at dbm."""
    logs = sorted(folder.glob("spec/pce/*/post.log"))
    if len(logs) > 1:
        raise CurveError(f"{folder} holds {len(logs)} pce runs, expected one")
    if not logs:
        return Point(dbm, note=f"no figure: {stopped_reason(folder.parent / f'{label(dbm)}.log')}")
    check_extracted(logs[0].parent / "cells.spice")
    figures, reason = parse_post(logs[0].read_text(errors="replace"))
    if reason:
        return Point(dbm, note=f"no figure: {reason}")

    # The measurement holds the target itself, but a run at the wrong target must not pass as this point.
    if abs(figures["pin_dbm"] - dbm) > PIN_TOLERANCE_DB:
        raise CurveError(f"{folder} delivered {figures['pin_dbm']:.2f} dBm, not {dbm:g} dBm")
    return Point(figures["pin_dbm"], figures["pce_pct"], figures["vrec_v"])


def stopped_reason(log):
    """Why signoff ran no measurement, from its own log of the point."""
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return "the bench ran no measurement"
    for line in text.splitlines():
        if "had not finished after" in line:
            return "signoff stopped the run, " + line.split(": ", 1)[-1].split(";")[0].split(" (")[0]
    return "the bench ran no measurement"


def sim_command(dbm, out):
    """signoff sim of the pce bench at one delivered power, with a settling trial where the limiter clamps."""
    command = ["signoff", "sim", CONFIG, "pce", "--corner", CORNER, "--at", f"pdbm={dbm:g}"]
    if dbm in SETTLE_S:
        command += ["--at", f"settle={1e6 * SETTLE_S[dbm]:g}u"]
    return command + ["-j", "1", "--out", str(out)]


def run_point(dbm, folder):
    """Run the pce bench at one delivered power, and return its point with the CPU time of the run."""
    out = folder / label(dbm)
    shutil.rmtree(out, ignore_errors=True)
    command = sim_command(dbm, out)
    print(f"curve: {' '.join(command)}", flush=True)
    with open(folder / f"{label(dbm)}.log", "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

        # Wait with wait4, because its usage covers this run and its ngspice, and no other point's.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    try:
        point = read_point(dbm, out)
    except CurveError as error:
        point = Point(dbm, note=f"no figure: {error}")
    point.cpu_seconds = usage.ru_utime + usage.ru_stime
    shown = point.note or f"{point.pce_pct:.2f} % at {point.vrec_v:.4f} V, {point.dbm:.2f} dBm delivered"
    print(f"curve: {dbm:g} dBm: {shown} ({point.cpu_seconds:.0f} s of CPU)", flush=True)
    return point


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def provenance():
    """First line of the CSV, naming the tree the curve was run on."""
    describe = git("describe", "--always", "--dirty")
    commit = git("rev-parse", "HEAD")
    state = "a dirty tree" if describe.endswith("-dirty") else "a clean tree"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return (f"# Generated by make curve on {date} from {describe} ({state} at commit {commit}). "
            f"The pce bench at {CORNER} with the extracted rectifier and limiter "
            f"and the other cells from their schematics. The points at "
            f"{' and '.join(f'{dbm:g} dBm' for dbm in SETTLE_S)} end with a settling trial of "
            f"{' and '.join(f'{1e6 * length:g} us' for length in SETTLE_S.values())}.")


def write_csv(path, first_line, points):
    lines = [first_line, HEADER]
    for point in points:
        if point.missed:
            lines.append(f"{point.dbm:g},,,{point.note.replace(',', ' ')}")
        else:
            lines.append(f"{point.dbm:.2f},{point.pce_pct:.2f},{point.vrec_v:.4f},")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilmrect.curve", description="PCE curve of the pce bench at tt.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="bench runs at once")
    parser.add_argument("--out", default="build/curve", help="folder of the runs")
    parser.add_argument("--csv", default="doc/curve.csv", help="file the curve is written to")
    parser.add_argument("--points", type=float, nargs="+", choices=POINTS_DBM, metavar="DBM",
                        help="run only these points, and read the others from their earlier runs under --out")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    first_line = provenance()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    chosen = POINTS_DBM if args.points is None else [dbm for dbm in POINTS_DBM if dbm in args.points]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        fresh = dict(zip(chosen, pool.map(lambda dbm: run_point(dbm, folder), chosen)))

    # read the points not run now from their earlier runs
    points = []
    for dbm in POINTS_DBM:
        if dbm not in fresh:
            fresh[dbm] = read_point(dbm, folder / label(dbm))
            print(f"curve: {dbm:g} dBm read from its earlier run in {folder / label(dbm)}", flush=True)
        points.append(fresh[dbm])
    if args.points is not None:
        first_line += (f" Only {' and '.join(f'{dbm:g} dBm' for dbm in chosen)} ran in this call, and the other"
                       f" points come from the earlier runs under {folder}.")

    # write every point, then fail on a miss
    write_csv(args.csv, first_line, points)
    print(f"curve: wrote {args.csv}, {sum(point.cpu_seconds for point in points):.0f} s of CPU in all", flush=True)
    missed = [point for point in points if point.missed]
    for point in missed:
        print(f"curve: {point.dbm:g} dBm gave no figure", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
