"""PCE runs of the pce bench's own deck"""

from ilmrect import measure
from ilmrect.model.sim import SimulationError

LOAD_OHMS = 15e3
COMPARISON_DBM = -6.0
CURVE_DBM = (-15, -12, -9, -6, -3, 0)

# Points where the limiter clamps, and the length of their settling trial.
# 10 us left the model's VREC moving by 1.4 mV/us at -3 dBm (tt).
CLAMPED_DBM = (-3, 0)
SETTLE_S = 20e-6

# the deck's own ceiling on a trial's VREC start, under the limiter
VREC_CEILING = 1.75
RETRIES = 3


def power_label(dbm):
    return "0" if dbm == 0 else f"m{abs(dbm):g}"


def figure_name(dbm):
    return f"pce_{power_label(dbm)}_pct"


def vrec_name(dbm):
    return f"vrec_{power_label(dbm)}_v"


def replace_once(text, old, new, deck):
    count = text.count(old)
    if count != 1:
        raise SimulationError(f"{deck}: expected one '{old}', found {count}; the bench deck has changed")
    return text.replace(old, new)


def replace_line(text, start, new, deck):
    """Replace the one line that begins with start."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    if len(found) != 1:
        raise SimulationError(f"{deck}: expected one line starting '{start}', found {len(found)}; "
                              f"the bench deck has changed")
    lines[found[0]] = new
    return "\n".join(lines)


def deck(corner, dbm=COMPARISON_DBM, cards=None, filename="pce.dat", start=None, settle=0.0):
    """The pce bench's deck at a delivered power, on the transistors or, with cards, on the model.

    start, an amplitude and a VREC, replaces the deck's own first-trial estimate,
    and settle sets the length of the deck's settling trial in s.
    """
    name = "pce.spice"
    text = (corner.root / "bench" / name).read_text()

    # includes
    head = corner.model_head(cards) if cards else corner.transistor_head()
    text = replace_once(text, ".include ../spice/ilmrect.spice\n", head + "\n", name)
    text = replace_once(text, ".include rfsource.spice\n", f".include {corner.root / 'bench' / 'rfsource.spice'}\n", name)

    # the model in place of the transistors
    if cards:
        text = replace_once(text, "xdut rfp rfn vrec vout pgood pd 0 ilmrect\n",
                            "xdut rfp rfn vrec vout pgood pd 0 ilmrect_model\n", name)
        # The model has no stage node. A spare node carries the bench's start
        # value of MID through every trial and loads nothing.
        text = text.replace("xdut.xrectifier.mid", "spare")
        text = replace_once(text, ".save ", "rspare spare 0 1meg\n.save ", name)
        text = replace_once(text, ".control\n", ".control\n" + corner.osdi_lines() + "\n", name)

    # delivered power and the first trial's start
    text = replace_line(text, ".param pdbm=", f".param pdbm={dbm:g}", name)
    text = replace_line(text, ".param settle=", f".param settle={settle:g}", name)
    if start:
        amplitude, vrec = start
        text = replace_line(text, ".param amp=", f".param amp={amplitude:.4f}", name)
        text = replace_line(text, ".param vrec0=", f".param vrec0={min(vrec, VREC_CEILING):.3f}", name)
    text = replace_once(text, "wrdata pce.dat ", f"wrdata {filename} ", name)
    return text


def run(corner, label, dbm=COMPARISON_DBM, cards=None, retry=False, settle=0.0):
    """Run the pce deck and measure it as the pce bench does.

    With retry, a run that misses its delivered power or has not settled is
    run again from its own last trial, with the amplitude scaled by the
    square root of the power ratio, up to RETRIES times.
    """
    filename = f"{label}.dat"
    corner.run(label, deck(corner, dbm, cards, filename, settle=settle))
    wave = corner.read(filename, measure.COLUMNS["pce"])
    for _ in range(RETRIES if retry else 0):
        amplitude = last_amplitude(corner.directory / f"{label}.log")
        start, stop = measure.last_cycles(wave["time"], measure.RF_HZ, measure.AVERAGE_CYCLES)
        delivered = measure.dbm(measure.delivered_power(wave, start, stop))
        load = measure.window_mean(wave["time"], wave["i(vload)"], start, stop)
        store = measure.window_mean(wave["time"], wave["i(vstore)"], start, stop)
        if abs(delivered - dbm) <= measure.PIN_TOLERANCE_DB and abs(store) <= measure.SETTLED_RATIO * abs(load):
            break

        # Start VREC where the whole output current would hold it on the load.
        vrec = min(LOAD_OHMS * (load + store), VREC_CEILING)
        amplitude *= 10 ** ((dbm - delivered) / 20)
        print(f"model: {label} delivered {delivered:.2f} dBm with {100 * store / load:.2g} % in storage, "
              f"running it again from {amplitude:.4f} V and VREC {vrec:.3f} V", flush=True)
        label = f"{label}_again"
        filename = f"{label}.dat"
        corner.run(label, deck(corner, dbm, cards, filename, start=(amplitude, vrec), settle=settle))
        wave = corner.read(filename, measure.COLUMNS["pce"])
    try:
        measure.check_target(wave, dbm)
        return measure.pce(wave)
    except measure.MeasureError as error:
        raise SimulationError(f"{label}: {error}") from error


def last_amplitude(log):
    """The amplitude of the deck's last trial, as it prints it."""
    amplitudes = {}
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("trial2_amp_v", "trial3_amp_v"):
            amplitudes[words[0]] = float(words[2])
    if not amplitudes:
        raise SimulationError(f"{log} prints no second-trial amplitude")
    return amplitudes[max(amplitudes)]
