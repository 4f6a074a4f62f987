"""PCE runs of the pce bench's own deck"""

import math

from ilmrect import measure
from ilmrect.model.sim import SimulationError

LOAD_OHMS = 15e3
COMPARISON_DBM = -6.0
CURVE_DBM = (-15, -12, -9, -6, -3, 0)

# The pce bench's first trial drives 0.76 V open-circuit for -6 dBm and starts
# VREC at 1.70 V. Other powers scale the amplitude with the square root of
# power and start VREC on the load at a typical efficiency, under the limiter.
BENCH_AMPLITUDE = 0.76
EFFICIENCY_GUESS = 0.7
VREC_CEILING = 1.75
RETRIES = 3


def figure_name(dbm):
    return "pce_0_pct" if dbm == 0 else f"pce_m{abs(dbm):g}_pct"


def replace_once(text, old, new, deck):
    count = text.count(old)
    if count != 1:
        raise SimulationError(f"{deck}: expected one '{old}', found {count}; the bench deck has changed")
    return text.replace(old, new)


def starting_point(dbm):
    amplitude = BENCH_AMPLITUDE * 10 ** ((dbm - COMPARISON_DBM) / 20)
    vrec = min(math.sqrt(EFFICIENCY_GUESS * 1e-3 * 10 ** (dbm / 10) * LOAD_OHMS), VREC_CEILING)
    return amplitude, vrec


def deck(corner, dbm=COMPARISON_DBM, cards=None, filename="pce.dat", start=None):
    """The pce bench's deck at a delivered power, on the transistors or, with cards, on the model."""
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
        # value of MID through both trials and loads nothing.
        text = text.replace("xdut.xrectifier.mid", "spare")
        text = replace_once(text, ".save ", "rspare spare 0 1meg\n.save ", name)
        text = replace_once(text, ".control\n", ".control\n" + corner.osdi_lines() + "\n", name)

    # delivered power and the first trial
    if dbm != COMPARISON_DBM or start:
        amplitude, vrec = start or starting_point(dbm)
        if dbm != COMPARISON_DBM:
            text = replace_once(text, "let ptarget = 10^(-6/10)*1e-3", f"let ptarget = 10^({dbm:g}/10)*1e-3", name)
        text = replace_once(text, ".param amp=0.76 vrec0=1.70", f".param amp={amplitude:.4f} vrec0={vrec:.3f}", name)
        text = replace_once(text, "set amplitude = 0.76\n", f"set amplitude = {amplitude:.4f}\n", name)
        # Keep the second trial's start under the limiter's level, because a
        # clamped first trial makes the secant's VREC several hundred mV high.
        text = replace_once(text, "let vrecfinal = 15e3*(trial_iload + trial_istore)*ratio\n",
                            "let vrecfinal = 15e3*(trial_iload + trial_istore)*ratio\n"
                            f"if vrecfinal > {VREC_CEILING}\nlet vrecfinal = {VREC_CEILING}\nend\n", name)
    text = replace_once(text, "wrdata pce.dat ", f"wrdata {filename} ", name)
    return text


def run(corner, label, dbm=COMPARISON_DBM, cards=None, retry=False):
    """Run the pce deck and measure it as the pce bench does.

    With retry, a run that misses its delivered power or has not settled is
    run again from its own second trial, with the amplitude scaled by the
    square root of the power ratio, up to RETRIES times.
    """
    filename = f"{label}.dat"
    corner.run(label, deck(corner, dbm, cards, filename))
    wave = corner.read(filename, measure.COLUMNS["pce"])
    for _ in range(RETRIES if retry else 0):
        amplitude = second_amplitude(corner.directory / f"{label}.log")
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
        corner.run(label, deck(corner, dbm, cards, filename, start=(amplitude, vrec)))
        wave = corner.read(filename, measure.COLUMNS["pce"])
    try:
        return measure.pce(wave, target_dbm=dbm)
    except measure.MeasureError as error:
        raise SimulationError(f"{label}: {error}") from error


def second_amplitude(log):
    """The second trial's amplitude, as the deck prints it."""
    for line in log.read_text(errors="replace").splitlines():
        if line.strip().startswith("trial2_amp_v"):
            return float(line.split("=")[1])
    raise SimulationError(f"{log} prints no second-trial amplitude")
