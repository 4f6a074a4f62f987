"""Waveform measurements"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

RF_HZ = 915e6
AVERAGE_CYCLES = 20
SETTLED_RATIO = 0.01
PIN_TOLERANCE_DB = 0.1
PGOOD_HIGH = 0.7
PGOOD_LOW = 0.3
PGOOD_HIGH_FLOOR_V = 0.5
PGOOD_LOW_FLOOR_V = 0.2
CLAMP_SETTLE_SPAN = 0.5e-6
CLAMP_SETTLED_SLOPE = 1e3
SETTLING_SPAN = 1e-6
SETTLED_DRIFT_V = 1e-3

COLUMNS = {
    "pce": ["time", "v(rfp)", "v(rfn)", "i(vip)", "i(vin)", "v(vrec)", "i(vload)", "i(vstore)", "v(target)",
            "v(settle)"],
    "clamp": ["time", "v(rfp)", "v(rfn)", "i(vip)", "i(vin)", "v(vrec)"],
    "threshold": ["time", "v(vrec)", "v(pgood)"],
    "startup": ["time", "v(source)", "v(vrec)", "v(vref)", "v(refok)"],
    "edges": ["time", "v(vrec)", "v(pgood)"],
    "wakeup": ["time", "v(vrec)", "v(vout)", "v(pgood)"],
    "brownout": ["time", "v(vrec)", "v(vout)", "v(pgood)"],
    "dip": ["time", "v(vrec)", "v(vref)", "v(refok)", "v(pgood)"],
    "pgstep": ["time", "v(source)", "v(vrec)", "v(pgood)"],
    "weakfeed": ["time", "v(open)", "v(vrec)", "v(vout)", "v(pgood)"],
    "pgslow": ["time", "v(source)", "v(vrec)", "v(pgood)", "v(window)"],
}
STEP_OFFSET_V = 0.03
STEP_LEVEL_TOLERANCE_V = 0.002


class MeasureError(Exception):
    """A waveform that gives no valid figure."""


def column_name(name):
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    return name


def read_waveform(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = [column_name(name) for name in lines[0].split()]
    if header != columns:
        raise MeasureError(f"{path} has columns {' '.join(header)}, expected {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number} is not numeric") from error
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} points, too few to measure")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} has a time column that does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


def window_mean(time, values, start, stop):
    """Time average of a sampled signal between start and stop, by trapezoids."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def last_cycles(time, frequency, cycles):
    """Start and stop of the last whole RF cycles of a run."""
    stop = time[-1]
    start = stop - cycles / frequency
    if start < time[0]:
        raise MeasureError(f"the run is shorter than {cycles} RF cycles")
    return start, stop


def delivered_power(wave, start, stop):
    power = wave["v(rfp)"] * wave["i(vip)"] + wave["v(rfn)"] * wave["i(vin)"]
    watts = window_mean(wave["time"], power, start, stop)
    if watts <= 0:
        raise MeasureError(f"input power is {watts:.3g} W, not positive: check the sign of the pin currents")
    return watts


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def constant(wave, column, unit):
    """The one value of a column that a deck holds constant."""
    values = wave[column]
    if np.ptp(values) > 1e-6:
        raise MeasureError(f"the {column} column runs from {values.min():.4g} to {values.max():.4g} {unit}, not one value")
    return float(values[0])


def target_dbm(wave):
    """The delivered power in dBm that the deck aimed at."""
    return constant(wave, "v(target)", "dBm")


def settling_length(wave):
    """Length in s of the deck's settling trial, or 0 when it ran none."""
    length = 1e-6 * constant(wave, "v(settle)", "us")
    if length < 0:
        raise MeasureError(f"the settling trial is {1e6 * length:.4g} us long, not 0 or more")
    return length


def check_target(wave, requested):
    """Refuse a waveform whose target is not the power that signoff asked for, when it asked for one."""
    if requested is None:
        return
    try:
        value = float(requested)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_PDBM is '{requested}', not a number") from error
    if abs(target_dbm(wave) - value) > 1e-6:
        raise MeasureError(f"the deck aimed at {target_dbm(wave):g} dBm, but {value:g} dBm was asked for")


def pce(wave, frequency=RF_HZ, cycles=AVERAGE_CYCLES):
    """Efficiency from the pin powers over whole cycles, once the storage capacitor has settled."""
    time = wave["time"]
    target = target_dbm(wave)
    start, stop = last_cycles(time, frequency, cycles)
    power_in = delivered_power(wave, start, stop)

    # refuse a trial that missed its delivered power
    if abs(dbm(power_in) - target) > PIN_TOLERANCE_DB:
        raise MeasureError(f"{dbm(power_in):.2f} dBm was delivered, more than {PIN_TOLERANCE_DB} dB "
                           f"off the {target:g} dBm the figure is defined at")
    power_out = window_mean(time, wave["v(vrec)"] * wave["i(vload)"], start, stop)
    load_current = window_mean(time, wave["i(vload)"], start, stop)
    store_current = window_mean(time, wave["i(vstore)"], start, stop)
    if load_current <= 0 or power_out <= 0:
        raise MeasureError("the load draws no current: check the sign of i(vload)")
    if abs(store_current) > SETTLED_RATIO * load_current:
        raise MeasureError(f"VREC has not settled: the storage capacitor carries "
                           f"{100 * store_current / load_current:.2g} % of the load current")

    # A long last trial is asked for where the limiter clamps, because its
    # loop drifts for microseconds with the storage current already small.
    if settling_length(wave) > 0:
        drift = settling_slope(time, wave["v(vrec)"], start, stop, span=SETTLING_SPAN) * SETTLING_SPAN
        if abs(drift) > SETTLED_DRIFT_V:
            raise MeasureError(f"VREC has not settled: it moved {1e3 * drift:+.2f} mV over the last "
                               f"{1e6 * SETTLING_SPAN:g} us of the settling trial")
    return {
        "pce_pct": 100 * power_out / power_in,
        "vrec_v": window_mean(time, wave["v(vrec)"], start, stop),
        "pin_dbm": dbm(power_in),
    }


def clamp(wave, frequency=RF_HZ, cycles=AVERAGE_CYCLES):
    """Peak VREC from onset, valid only when at least 0 dBm was delivered and VREC has stopped rising."""
    time = wave["time"]
    start, stop = last_cycles(time, frequency, cycles)
    pin = dbm(delivered_power(wave, start, stop))
    if pin < 0:
        raise MeasureError(f"only {pin:.2f} dBm was delivered, below the 0 dBm the clamp row needs")
    slope = settling_slope(time, wave["v(vrec)"], start, stop)
    if slope > CLAMP_SETTLED_SLOPE:
        raise MeasureError(f"VREC is still rising at {slope * 1e-3:.3g} mV/us at the end of the run, "
                           f"so its peak may lie beyond it")
    return {"vrec_max_v": float(np.max(wave["v(vrec)"])), "pin_dbm": pin}


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_levels(signal, supply):
    """Where a logic signal referenced to a moving supply is high, and where low."""
    # Hold a floor under both levels, because near VREC = 0 every signal is
    # within a fraction of the supply and noise would count as edges.
    high = signal > np.maximum(PGOOD_HIGH * supply, PGOOD_HIGH_FLOOR_V)
    low = signal < np.maximum(PGOOD_LOW * supply, PGOOD_LOW_FLOOR_V)
    return high, low


def logic_edges(time, signal, supply):
    """Rising and falling edges of a logic signal referenced to a moving supply, with hysteresis."""
    high, low = logic_levels(signal, supply)
    ratio = signal - 0.5 * supply
    rises, falls = [], []
    state = bool(high[0])
    for index in range(1, len(time)):
        if not state and high[index]:
            state = True
            rises.append(_last_crossing(time, ratio, index, rising=True))
        elif state and low[index]:
            state = False
            falls.append(_last_crossing(time, ratio, index, rising=False))
    return rises, falls


def logic_runts(time, signal, supply):
    """Moments where a logic signal that was low passed its low level and fell
    back under it without reaching its high level."""
    high, low = logic_levels(signal, supply)
    runts = []
    state, left = "high" if high[0] else "low", None
    for index in range(1, len(time)):
        if high[index]:
            state, left = "high", None
        elif low[index]:
            if left is not None:
                runts.append(float(time[left]))
            state, left = "low", None
        elif state == "low" and left is None:
            left = index
    return runts


def _last_crossing(time, ratio, index, rising):
    found = crossings(time[: index + 1], ratio[: index + 1], 0.0, rising)
    return float(found[-1]) if len(found) else float(time[index])


def threshold(wave):
    """Rising and falling thresholds of PGOOD from one VREC triangle."""
    time, vrec = wave["time"], wave["v(vrec)"]
    rises, falls = logic_edges(time, wave["v(pgood)"], vrec)
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"expected one rising and one falling PGOOD edge, found {len(rises)} and {len(falls)}")
    if falls[0] < rises[0]:
        raise MeasureError("PGOOD fell before it rose: the triangle must start low")
    rise = float(np.interp(rises[0], time, vrec))
    fall = float(np.interp(falls[0], time, vrec))
    return {"rise_v": rise, "fall_v": fall, "hyst_v": rise - fall}


def settling_time(time, values, start, band=0.01):
    """Time from start until values last leave the band around their final value."""
    final = values[-1]
    if start > time[-1]:
        raise MeasureError("the settling window starts after the run ends")
    tail = time >= time[-1] - 0.05 * (time[-1] - start)
    if np.ptp(values[tail]) > 0.2 * band * abs(final):
        raise MeasureError("the signal is still moving at the end of the run")
    outside = (time >= start) & (np.abs(values - final) > band * abs(final))
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[min(last + 1, len(time) - 1)] - start)


def startup(wave, minimum_vref=0.2):
    """Reference settling from the end of the supply ramp, and VREF's error when REFOK rises."""
    time, source, vref = wave["time"], wave["v(source)"], wave["v(vref)"]
    if vref[-1] < minimum_vref:
        raise MeasureError(f"VREF ends at {vref[-1]:.3g} V: the reference did not start")

    # take the ramp end from the source, because the limiter can hold VREC below it
    if source[-1] <= 0:
        raise MeasureError("the supply source never rises")
    ramp_end = float(time[np.nonzero(source >= 0.999 * source[-1])[0][0]])
    figures = {"settle_us": 1e6 * settling_time(time, vref, ramp_end), "vref_v": float(vref[-1])}

    rises, _ = logic_edges(time, wave["v(refok)"], wave["v(vrec)"])
    if not rises:
        raise MeasureError("REFOK never rose")
    at_refok = float(np.interp(rises[0], time, vref))
    figures["refok_error_pct"] = 100 * abs(at_refok - vref[-1]) / vref[-1]
    return figures


def edges(wave):
    """Rising PGOOD edges over the run."""
    rises, _ = logic_edges(wave["time"], wave["v(pgood)"], wave["v(vrec)"])
    return {"pgood_edges": len(rises)}


def wakeup(wave, onset, settle=1e-6, minimum_window=0.5e-6):
    """Wake-up time after RF onset, and VOUT from settle after PGOOD rises."""
    time, vrec = wave["time"], wave["v(vrec)"]
    rises, _ = logic_edges(time, wave["v(pgood)"], vrec)
    rises = [moment for moment in rises if moment >= onset]
    if not rises:
        raise MeasureError("PGOOD never rose after the onset")
    first = rises[0]
    window = time >= first + settle
    if time[-1] - (first + settle) < minimum_window:
        raise MeasureError("the run ends too soon after PGOOD rises to judge VOUT")
    vout = wave["v(vout)"][window]
    return {
        "t_pgood_us": 1e6 * (first - onset),
        "vrec_at_pgood_v": float(np.interp(first, time, vrec)),
        "vout_v": [float(np.min(vout)), float(np.max(vout))],
        "pgood_edges": len(rises),
    }


def brownout(wave, stop):
    """VOUT at the PGOOD falling edge once the feed stops."""
    time = wave["time"]
    _, falls = logic_edges(time, wave["v(pgood)"], wave["v(vrec)"])
    falls = [moment for moment in falls if moment >= stop]
    if not falls:
        raise MeasureError("PGOOD never fell after the feed stopped")
    return {
        "vout_at_fall_v": float(np.interp(falls[0], time, wave["v(vout)"])),
        "t_fall_us": 1e6 * (falls[0] - stop),
    }


def dip(wave, start):
    """PGOOD and REFOK rises after VREC dips at start, and VREF's error at the new PGOOD edge."""
    time, vrec, vref = wave["time"], wave["v(vrec)"], wave["v(vref)"]
    if start <= time[0] or start >= time[-1]:
        raise MeasureError(f"the dip at {start:.4g} s lies outside the run")

    # PGOOD must be up before the dip, or the recovery proves nothing
    rises, _ = logic_edges(time, wave["v(pgood)"], vrec)
    if not any(moment < start for moment in rises):
        raise MeasureError("PGOOD was not up before the dip")
    if np.interp(start, time, wave["v(pgood)"]) < PGOOD_HIGH * np.interp(start, time, vrec):
        raise MeasureError("PGOOD was not up before the dip")

    after = [moment for moment in rises if moment > start]
    refok_rises, _ = logic_edges(time, wave["v(refok)"], vrec)
    figures = {
        "pgood_edges": len(after),
        "refok_edges": len([moment for moment in refok_rises if moment > start]),
    }
    if not after:
        raise MeasureError("PGOOD never rose again after the dip")
    tail = time >= time[-1] - 0.05 * (time[-1] - start)
    final = float(vref[-1])
    if final <= 0 or np.ptp(vref[tail]) > 0.002 * final:
        raise MeasureError("VREF is still moving at the end of the run")
    at_edge = float(np.interp(after[0], time, vref))
    figures["vref_error_pct"] = 100 * abs(at_edge - final) / final
    figures["vrec_at_pgood_v"] = float(np.interp(after[0], time, vrec))
    return figures


def step_segments(time, source, low):
    """Start and end of each stretch where the source stands above low."""
    high = source > low
    starts = list(np.nonzero(~high[:-1] & high[1:])[0] + 1)
    ends = list(np.nonzero(high[:-1] & ~high[1:])[0] + 1)
    if high[-1]:
        ends.append(len(time) - 1)
    return list(zip(starts, ends))


def pgstep(ramp, steps, base=1.15):
    """VRISE from a slow ramp, then the PGOOD rises during steps just below and just above it."""
    rises, _ = logic_edges(ramp["time"], ramp["v(pgood)"], ramp["v(vrec)"])
    if len(rises) != 1:
        raise MeasureError(f"expected one PGOOD rise on the ramp, found {len(rises)}")
    vrise = float(np.interp(rises[0], ramp["time"], ramp["v(vrec)"]))

    # take the two steps from the source, and check they stand where the ramp says
    time, source = steps["time"], steps["v(source)"]
    segments = step_segments(time, source, base + 0.05)
    if len(segments) != 2:
        raise MeasureError(f"expected two steps in the source, found {len(segments)}")
    step_rises, _ = logic_edges(time, steps["v(pgood)"], steps["v(vrec)"])
    figures = {"vrise_v": vrise}
    for (first, last), name, offset in zip(segments, ["edges_below", "edges_above"], [-STEP_OFFSET_V, STEP_OFFSET_V]):
        level = float(np.median(source[first:last]))
        if abs(level - (vrise + offset)) > STEP_LEVEL_TOLERANCE_V:
            raise MeasureError(f"a step stands at {level:.4f} V, not at {vrise + offset:.4f} V")
        figures[name] = len([moment for moment in step_rises if time[first - 1] <= moment <= time[last]])
    if len(step_rises) != figures["edges_below"] + figures["edges_above"]:
        raise MeasureError("PGOOD rose outside the steps")
    return figures


def weakfeed(wave, stop):
    """PGOOD bursts while the feed's open-circuit level climbs, and VOUT at every PGOOD fall."""
    time, level = wave["time"], wave["v(open)"]
    rises, falls = logic_edges(time, wave["v(pgood)"], wave["v(vrec)"])
    if not rises:
        raise MeasureError("PGOOD never rose while the feed was swept")
    if not falls or falls[-1] < rises[-1]:
        raise MeasureError("PGOOD did not fall after its last rise: the sweep must end under VFALL")
    if stop <= rises[0]:
        raise MeasureError("the feed stopped climbing before PGOOD first rose")

    # Take the band from the climb alone: from the first rise to the last fall
    # that another rise follows before the feed turns back.
    bursts = [fall for fall in falls if fall < stop and any(fall < rise < stop for rise in rises)]
    band_low = float(np.interp(rises[0], time, level))
    band_high = float(np.interp(bursts[-1], time, level)) if bursts else band_low
    vout = [float(np.interp(moment, time, wave["v(vout)"])) for moment in falls]
    figures = {
        "pgood_rises": len(rises),
        "vout_at_fall_min_v": min(vout),
        "band_low_v": band_low,
        "band_high_v": band_high,
        "band_mv": 1e3 * (band_high - band_low),
    }

    # shortest PGOOD high time inside the band, the least a sensor can count on
    lengths = [fall - max(rise for rise in rises if rise < fall) for fall in bursts if rises[0] < fall]
    if lengths:
        figures["burst_us"] = 1e6 * min(lengths)
    return figures


def pgslow(wave):
    """PGOOD edges while VREC climbs slowly through VRISE, with PGOOD low when the climb starts."""
    time, window = wave["time"], wave["v(window)"]
    inside = np.nonzero(window > 0.5)[0]
    if not len(inside):
        raise MeasureError("the run has no slow climb")
    first, last = time[inside[0]], time[inside[-1]]
    rises, falls = logic_edges(time, wave["v(pgood)"], wave["v(vrec)"])
    edges = sorted(rises + falls)
    if any(moment < first for moment in edges):
        raise MeasureError("PGOOD switched before the slow climb: it must start under VRISE")
    if not any(first <= moment <= last for moment in rises):
        raise MeasureError("PGOOD did not rise during the slow climb: it must end over VRISE")
    return {"pgood_edges": len(edges), "vrise_v": float(np.interp(rises[0], time, wave["v(vrec)"]))}


def measure(kind, path, onset=0.0, stop=0.0, start=0.0, ramp=None):
    wave = read_waveform(path, COLUMNS[kind])
    if kind == "pce":
        check_target(wave, os.environ.get("SIGNOFF_PDBM"))
        return pce(wave)
    if kind == "clamp":
        return clamp(wave)
    if kind == "threshold":
        return threshold(wave)
    if kind == "startup":
        return startup(wave)
    if kind == "edges":
        return edges(wave)
    if kind == "wakeup":
        return wakeup(wave, onset)
    if kind == "dip":
        return dip(wave, start)
    if kind == "pgstep":
        if ramp is None:
            raise MeasureError("pgstep needs the ramp file (--ramp)")
        return pgstep(read_waveform(ramp, COLUMNS[kind]), wave)
    if kind == "weakfeed":
        return weakfeed(wave, stop)
    if kind == "pgslow":
        return pgslow(wave)
    return brownout(wave, stop)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilmrect.measure", description="Figures from a bench waveform.")
    parser.add_argument("kind", choices=sorted(COLUMNS))
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--onset", type=float, default=0.0, help="RF onset time in s (wakeup)")
    parser.add_argument("--stop", type=float, default=0.0, help="time the feed stops, or stops climbing, in s (brownout, weakfeed)")
    parser.add_argument("--start", type=float, default=0.0, help="time VREC starts to dip in s (dip)")
    parser.add_argument("--ramp", help="wrdata file of the slow ramp (pgstep)")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / args.file
    ramp = folder / args.ramp if args.ramp else None
    print(f"measure {args.kind} from {path}", file=sys.stderr)
    try:
        figures = measure(args.kind, path, onset=args.onset, stop=args.stop, start=args.start, ramp=ramp)
    except MeasureError as error:
        print(f"measure {args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")
    return 0


def settling_slope(time, values, start, stop, span=CLAMP_SETTLE_SPAN):
    """Rate of change of a windowed mean, from the window span earlier to the last one."""
    if start - span < time[0]:
        raise MeasureError(f"the run is shorter than {1e6 * (stop - start + span):.3g} us, "
                           f"too short to tell whether VREC has settled")
    earlier = window_mean(time, values, start - span, stop - span)
    latest = window_mean(time, values, start, stop)
    return (latest - earlier) / span


if __name__ == "__main__":
    sys.exit(main())
