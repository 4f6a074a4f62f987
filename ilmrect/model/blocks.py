"""Limiter, reference, power-good and load-switch fits"""

import math

import numpy as np

from ilmrect.measure import MeasureError, logic_edges, logic_runts, window_mean
from ilmrect.model.fitting import FitError, softplus, worst
from ilmrect.model.sim import wrdata

# block runs
NORTON_OHMS = 100e3
DC_SETTLED_V = 1e-3
DC_SETTLED_RATIO = 0.01
DC_SETTLED_FLOOR_A = 20e-9
LOW_LEVELS = [40e-6, 60e-6, 150e-6, 350e-6, 650e-6]
LOW_HOLDS = [30e-6] + [12e-6] * 4
HIGH_LEVELS = [24e-6, 60e-6, 200e-6, 620e-6]

# The first level of each staircase holds longest, because it takes in the
# power-up and REFOK. The knee level comes first on the REFOK-high staircase,
# because the loop climbs to it from the onset level on the tail current
# alone (time constant near 8 us at tt). The 60 uA level holds 60 us, because
# with the 3.7 pF Miller capacitor VREC still moved by 1.4 mV (tt) and
# 2.4 mV (ss_cold) between the last two windows after 30 us.
HIGH_HOLDS = [90e-6, 60e-6, 30e-6, 30e-6]
STEP_LEVELS = {"plateau": 55e-6, "0dbm": 520e-6}
STEP_AT = 20e-6
STEP_END = 36e-6
SLOW_RAMP = 100e-6
IDLE_VREC = 1.5
IDLE_END = 158e-6
IDLE_WINDOW = 10e-6
PD_HIGH = 152e-6
WAKE_RAMP_V = 1.6
WAKE_RAMP = 3e-6
WAKE_RAMP_TAU = 1e-6
WAKE_RAMP_END = 25e-6

# wake-ups
# The Norton feed of 140 uA behind 15 kohm (2.1 V open) charges 100 pF to the
# onset level as the -6 dBm onset does: the transistors reach REFOK at VREC
# 1.48 V (tt), 1.60 V (ss_cold) and 1.31 V (ff_hot), near the RF wake-up's plateaus.
WAKE_NORTON_A = 140e-6
WAKE_NORTON_OHMS = 15e3
WAKE_STORE = "100p"
WAKE_ONSET = 10e-9
WAKE_LIMIT = 30e-6
# Each wake-up run goes on this long past PGOOD, so that a REFOK still
# rising slowly when PGOOD rises is read past the measurement's high level.
WAKE_AFTER_PGOOD = "3u"
RF_AMPLITUDE = 0.448
# The RF wake-up caps its step at 30 ps, about 36 steps a 1.09 ns carrier
# cycle, as the rectifier's fit assumes.
RF_STEP = "30p"

# fit settings
PULLDOWN_RAMP = 2e-6
PULLDOWN_V = 1.0
PULLDOWN_SATURATION = (0.02, 2.0)
CLIMB_SKIP = 0.15e-6
OTA_RANGE = (0.03, 0.3)
BOOST_CAPS = (0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 1.0)

# model constants that the modules share with the fit
CLAMP_CURRENT = 1e-6
CLAMP_SLOPE = 0.04
BOOST_EDGE = 0.1
HEAD_WIDTH = 0.02
COMPARATOR_GAIN = 1000.0


def refine(function, start, steps, iterations=300):
    """Nelder-Mead search for a local minimum near start, with the given initial steps."""
    simplex = [np.asarray(start, float)]
    for index, step in enumerate(steps):
        point = np.array(start, float)
        point[index] += step
        simplex.append(point)
    values = [function(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        if abs(values[-1] - values[0]) <= 1e-12 * (abs(values[0]) + 1e-30):
            break
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            other = function(expanded)
            simplex[-1], values[-1] = (expanded, other) if other < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            other = function(contracted)
            if other < values[-1]:
                simplex[-1], values[-1] = contracted, other
            else:
                for index in range(1, len(simplex)):
                    simplex[index] = simplex[0] + 0.5 * (simplex[index] - simplex[0])
                    values[index] = function(simplex[index])
    best = int(np.argmin(values))
    return simplex[best], values[best]


def fit_softplus(drive, values, power, thresholds, widths):
    """Fit values = scale softplus((drive - threshold)/width)^power by least squares on their logarithm."""
    drive, logs = np.asarray(drive, float), np.log(np.asarray(values, float))

    def error(threshold, width):
        shape = power * np.log(softplus((drive - threshold) / width))
        scale = np.mean(logs - shape)
        return float(np.sum((logs - shape - scale) ** 2)), scale

    best = None
    for width in widths:
        for threshold in thresholds:
            value, _ = error(threshold, width)
            if best is None or value < best[0]:
                best = (value, threshold, width)
    point, _ = refine(lambda x: error(x[0], math.exp(x[1]))[0], [best[1], math.log(best[2])], [0.01, 0.1])
    threshold, width = float(point[0]), float(math.exp(point[1]))
    return threshold, width, float(math.exp(error(threshold, width)[1]))


def sigmoid(z):
    return 0.5 * (1 + np.tanh(np.asarray(z, dtype=float) / 2))


def uniform(wave, names, start, stop, step):
    """Signals resampled onto a uniform time grid."""
    time = wave["time"]
    if start < time[0] or stop > time[-1] + 1e-12:
        raise FitError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")
    grid = np.arange(start, stop, step)
    return grid, {name: np.interp(grid, time, wave[name]) for name in names}


def lag(values, step, tau, start=0.0):
    """First-order lag of a uniformly sampled signal, exact for a held input."""
    decay = math.exp(-step / tau)
    out = np.empty_like(values)
    state = start
    for index, value in enumerate(values):
        state = value + (state - value) * decay
        out[index] = state
    return out


def first_rise(wave, signal, after=0.0):
    rises, _ = logic_edges(wave["time"], wave[signal], wave["v(vrec)"])
    rises = [moment for moment in rises if moment >= after]
    if not rises:
        raise FitError(f"{signal[2:-1].upper()} never rises")
    return rises[0]


# decks

def probe_cells(limiter_refok="refok"):
    """The macro's cells as in the top level, each supplied through its own ammeter."""
    return f"""* cells as in the top level, each supplied through an ammeter
vrect vrec vrec_rect 0
vlim vrec vrec_lim 0
vsense vrec vsense 0
vref vrec vrec_ref 0
vpg vrec vrec_pg 0
vsw vrec vrec_sw 0
viblim ib_lim ib_lim_l 0
vibcmp ib_cmp ib_cmp_p 0
xrectifier rfp rfn vrec_rect 0 rectifier
xswitch vrec_sw vout sw_n 0 loadswitch
xlimiter vrec_lim vsense vref ib_lim_l {limiter_refok} 0 limiter
xreference vrec_ref pd 0 vref ib_lim ib_cmp refok reference
xpgood vrec_pg vref ib_cmp_p refok pd 0 pgood sw_n pgood

* RF idle
rrfp rfp 0 50
rrfn rfn 0 50"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def staircase(levels, holds, edge=100e-9):
    ends = np.cumsum(holds)
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        points += [(ends[index - 1], levels[index - 1]), (ends[index - 1] + edge, level)]
    points.append((ends[-1], levels[-1]))
    return pwl(points)


LIMITER_VECTORS = ["v(vrec)", "v(vref)", "v(refok)", "v(xlimiter.gate)", "v(xlimiter.tap)",
                   "i(vlim)", "i(vsense)", "i(viblim)"]


def limiter_deck(corner, title, feed, refok, stop, store, step="20n"):
    return f"""{title}
{corner.transistor_head(top=False)}

* Norton feed
ifeed 0 vrec {feed}
rnorton vrec 0 {NORTON_OHMS:g}
cstore vrec 0 {store}

{probe_cells("refok_l")}

* REFOK at the limiter
{refok}

* PD high keeps the switch open
vpd pd vrec 0

.save {" ".join(LIMITER_VECTORS)}
.control
tran {step} {stop:.6g} uic
{wrdata(title.split()[0] + ".dat", LIMITER_VECTORS)}
.endc
.end
"""


def coupling_deck(corner, capacitors):
    lines = "\n".join(capacitors)
    return f"""coupling of VREC into the shunt gate
{corner.transistor_head(top=False)}

* limiter alone, REFOK high, no bias: a fast VREC edge moves the gate by the capacitive ratio
vsupply vrec 0 pwl(0 0 40n 0.3 200n 0.3)
vibias ibias 0 0
vvref vref 0 0
xlimiter vrec vrec vref ibias vrec 0 limiter

* the Miller capacitors alone, on a 1 V/us ramp
vramp cma 0 pwl(0 0 200n 0.2)
{lines}

.save v(vrec) v(xlimiter.gate) i(vramp)
.control
tran 1n 200n uic
{wrdata("coupling.dat", ["v(vrec)", "v(xlimiter.gate)", "i(vramp)"])}
.endc
.end
"""


def pulldown_deck(corner):
    return f"""pre-REFOK pull-down of the shunt gate
{corner.transistor_head(top=False)}

* limiter alone, REFOK low, no bias: VREC rises at a wake-up's pace and the gate
* follows it through the Miller capacitor until the pull-down gets drive
vsupply vrec 0 pwl(0 0 {PULLDOWN_RAMP:g} {PULLDOWN_V:g})
vibias ibias 0 0
vvref vref 0 0
vrefok refok 0 0
xlimiter vrec vrec vref ibias refok 0 limiter

.save v(vrec) v(xlimiter.gate)
.control
tran 5n {PULLDOWN_RAMP:g} uic
{wrdata("pulldown.dat", ["v(vrec)", "v(xlimiter.gate)"])}
.endc
.end
"""


def gate_model(time, vrec, miller, gate_capacitance, current, level, width, saturation, step=5e-9):
    """Shunt gate before REFOK with no bias: Miller coupling against the pull-down."""
    grid = np.arange(time[0], time[-1], step)
    supply = np.interp(grid, time, vrec)
    gate = np.empty_like(grid)
    state = 0.0
    total = miller + gate_capacitance
    for index in range(len(grid)):
        if index:
            pull = current * sigmoid((supply[index] - level) / width) * np.tanh(state / saturation)
            state += (miller * (supply[index] - supply[index - 1]) - pull * step) / total
            state = min(max(state, 0.0), supply[index])
        gate[index] = state
    return grid, gate


def fit_pulldown(wave, miller, gate_capacitance, extra, extra_gate):
    """Turn-on level, width and saturation of the pre-REFOK pull-down, from the gate on a rising VREC.

    The pull-down carries extra at a gate voltage of extra_gate, as the REFOK-low points read it. A small
    saturation voltage makes it a current source, a large one a resistor."""
    def current(saturation):
        return extra / math.tanh(extra_gate / saturation)

    def error(level, width, saturation, step=5e-9):
        grid, gate = gate_model(wave["time"], wave["v(vrec)"], miller, gate_capacitance, current(saturation),
                                level, width, saturation, step)
        return float(np.sqrt(np.mean((gate - np.interp(grid, wave["time"], wave["v(xlimiter.gate)"])) ** 2)))

    best = min((error(level, width, saturation, 20e-9), level, width, saturation)
               for saturation in (0.03, 0.1, 0.3, 1.0, 1.9) for width in (0.03, 0.06, 0.1, 0.15)
               for level in np.arange(0.3, PULLDOWN_V, 0.04))
    # Past 2 V the pull-down is a resistor for every gate voltage, and under
    # 20 mV a current source, so the saturation is held between the two.
    low, high = math.log(PULLDOWN_SATURATION[0]), math.log(PULLDOWN_SATURATION[1])
    point, value = refine(lambda x: error(x[0], math.exp(x[1]), math.exp(x[2])) if low <= x[2] <= high else math.inf,
                          [best[1], math.log(best[2]), math.log(best[3])], [0.02, 0.2, 0.2], iterations=200)
    level, width, saturation = float(point[0]), float(math.exp(point[1])), float(math.exp(point[2]))
    return {"i_pd": current(saturation), "v_pd": level, "v_pw": width, "v_ps": saturation}, 1e3 * value


def miller_capacitors(netlist_text):
    """Capacitor lines of the limiter that join its shunt gate to VREC, moved onto node cma."""
    inside, found = False, []
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "limiter"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or len(fields) < 4:
            continue
        nodes = {fields[1].lower(), fields[2].lower()}
        if nodes != {"gate", "vrec"}:
            continue
        if keyword.startswith("x") and "cap" in fields[3].lower():
            found.append(f"xcm{len(found)} cma 0 " + " ".join(fields[3:]))
        elif keyword.startswith("c"):
            found.append(f"ccm{len(found)} cma 0 {fields[3]}")
    if not found:
        raise FitError("no capacitor joins the limiter's shunt gate to VREC in the netlist")
    return found


def reference_deck(corner, title, source, stop, pdrive, step):
    vectors = ["v(vrec)", "v(vref)", "v(refok)", "v(xlimiter.gate)", "i(vsupply)", "i(vrect)", "i(vlim)",
               "i(vsense)", "i(vref)", "i(vpg)", "i(vsw)", "i(viblim)", "i(vibcmp)", "i(vpd)"]
    return f"""{title}
{corner.transistor_head(top=False)}

* VREC driven, RF idle, VOUT open
vsupply supply 0 {source}
vmeter supply vrec 0
{probe_cells()}
vlimrefok refok_l refok 0

* PD driven through its driver's resistance
vpd pdrive 0 {pdrive}
rpd pdrive pd 10k

.save {" ".join(vectors)}
.control
tran {step} {stop:.6g} uic
{wrdata(title.split()[0] + ".dat", vectors)}
.endc
.end
""", ["time"] + vectors


def wake_ramp():
    """VREC shaped like a wake-up: an exponential rise to 1.6 V over 3 us."""
    span = 1 - math.exp(-WAKE_RAMP / WAKE_RAMP_TAU)
    points = [(0.0, 0.0)]
    for index in range(1, 31):
        moment = WAKE_RAMP * index / 30
        points.append((moment, WAKE_RAMP_V * (1 - math.exp(-moment / WAKE_RAMP_TAU)) / span))
    points.append((WAKE_RAMP_END, WAKE_RAMP_V))
    return pwl(points)


PGOOD_VECTORS = ["v(vrec)", "v(vref)", "v(pgood)", "v(sw_n)", "v(vout)"]
TRIANGLE = [(0, 0), (1e-6, 1.15), (14e-6, 1.15), (36e-6, 1.7), (58e-6, 1.15),
            (60.2e-6, 1.7), (63e-6, 1.7), (65.2e-6, 1.15), (68e-6, 1.15)]


def pgood_deck(corner):
    return f"""triangle of VREC through the power-good thresholds
{corner.transistor_head(top=True)}

* VREC source with the storage capacitor, RF idle
* A slow triangle at 25 mV/us and a fast one at 250 mV/us separate the
* comparator's delay from its thresholds.
vsource source 0 {pwl(TRIANGLE)}
rsource source vrec 1k
cstore vrec 0 100p
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rrfp rfp 0 50
rrfn rfn 0 50
vpd pdrive 0 0
rpd pdrive pd 10k

* sensor load
rsensor vout 0 500k
csensor vout 0 1p

* probes
evref vref 0 xmacro.vref 0 1
esw sw_n 0 xmacro.sw_n 0 1

.save {" ".join(PGOOD_VECTORS)}
.control
tran 10n {TRIANGLE[-1][0]:.6g} 0 20n uic
{wrdata("triangle.dat", PGOOD_VECTORS)}
.endc
.end
"""


def switch_deck(corner):
    return f"""load switch conductance against gate drive
{corner.transistor_head(top=False)}

vsupply vrec 0 {IDLE_VREC}
vload vout 0 {IDLE_VREC - 0.01}
vgate sw_n 0 0
xswitch vrec vout sw_n 0 loadswitch

.control
dc vgate 0 {IDLE_VREC} 0.01
{wrdata("switch.dat", ["v(sw_n)", "i(vload)"])}
.endc
.end
"""


# limiter

def dc_points(wave, levels, holds, window):
    """Mean of each level's last window, after checking it against the window before."""
    points = []
    for level, end in zip(levels, np.cumsum(holds)):
        values, before = {}, {}
        for name in ("v(vrec)", "v(vref)", "v(xlimiter.gate)", "v(xlimiter.tap)", "i(vlim)", "i(vsense)",
                     "i(viblim)"):
            values[name] = window_mean(wave["time"], wave[name], end - window, end)
            before[name] = window_mean(wave["time"], wave[name], end - 2 * window, end - window)
        drift = abs(values["v(vrec)"] - before["v(vrec)"])
        moved = abs(values["i(vlim)"] - before["i(vlim)"])
        if drift > DC_SETTLED_V or moved > max(DC_SETTLED_RATIO * abs(values["i(vlim)"]), DC_SETTLED_FLOOR_A):
            raise FitError(f"the limiter point at {level * 1e6:.0f} uA has not settled: VREC moves "
                           f"{drift * 1e3:.2f} mV and the limiter current {moved * 1e6:.3f} uA between windows")
        points.append({
            "feed": level,
            "vrec": values["v(vrec)"],
            "vref": values["v(vref)"],
            "gate": values["v(xlimiter.gate)"],
            "tap": values["v(xlimiter.tap)"],
            "current": values["i(vlim)"],
            "sense": values["i(vsense)"],
        })
    return points


def fit_shunt(gates, currents):
    """Shunt law i_k softplus((Vg - v_th)/v_k)^2, by least squares on the log of the current."""
    gates, currents = np.asarray(gates, float), np.asarray(currents, float)
    if len(gates) < 3 or np.any(currents <= 0):
        raise FitError("the shunt law needs three or more points of positive shunt current")
    threshold, slope, scale = fit_softplus(gates, currents, 2, np.arange(0.1, 1.0, 0.005),
                                           np.arange(0.02, 0.2, 0.005))
    model = scale * softplus((gates - threshold) / slope) ** 2
    residuals = 100 * (model - currents) / currents
    return {"i_k": scale, "v_th": threshold, "v_k": slope}, residuals


def shunt_current(parameters, gate):
    return parameters["i_k"] * softplus((np.asarray(gate) - parameters["v_th"]) / parameters["v_k"]) ** 2


def fit_setpoint(points, ratio):
    """OTA balance k_t VREC - VREF = v_os + a_g Vg at the REFOK-high points."""
    vrec = np.array([point["vrec"] for point in points])
    vref = np.array([point["vref"] for point in points])
    gate = np.array([point["gate"] for point in points])
    if len(points) < 2 or np.ptp(gate) < 0.02:
        raise FitError("the setpoint needs two or more REFOK-high points with the gate 20 mV apart")
    matrix = np.column_stack([np.ones_like(gate), gate])
    (offset, slope), *_ = np.linalg.lstsq(matrix, ratio * vrec - vref, rcond=None)
    model = (vref + offset + slope * gate) / ratio
    return {"v_os": float(offset), "a_g": float(slope)}, 1e3 * (model - vrec)


def ota_current(wave, capacitance, gate_capacitance, start, stop, step=50e-9):
    """Current the OTA drives into the shunt gate, from the gate and VREC slopes."""
    grid, signals = uniform(wave, ["v(vrec)", "v(vref)", "v(xlimiter.gate)"], start, stop, step)
    gate, vrec = signals["v(xlimiter.gate)"], signals["v(vrec)"]
    current = capacitance * np.gradient(gate - vrec, grid) + gate_capacitance * np.gradient(gate, grid)
    return grid, signals, current


def boost_enable(since, delay):
    """The boost's switch-in after REFOK: a lagged REFOK through a smooth threshold."""
    state = np.where(since >= 0, 1 - np.exp(-np.maximum(since, 0) / delay), 0.0)
    return sigmoid((state - 0.5) / BOOST_EDGE)


def fit_climb(climbs, setpoint, shunt, ratio):
    """Tail, boost share, delay and cap, and the OTA's input range, from the REFOK steps.

    Each climb holds the grid, the signals, the measured OTA current and the step time."""
    balances, shunts, measured, since = [], [], [], []
    for climb in climbs:
        gate = climb["signals"]["v(xlimiter.gate)"]
        balances.append(ratio * climb["signals"]["v(vrec)"] - climb["signals"]["v(vref)"] - setpoint["v_os"]
                        - setpoint["a_g"] * gate)
        shunts.append(shunt_current(shunt, gate))
        measured.append(climb["current"])
        since.append(climb["grid"] - climb["at"])
    balance, current, measured, since = (np.concatenate(item) for item in (balances, shunts, measured, since))

    # Fit from just after the step only: before it the clamp balances the OTA,
    # and the step itself couples a spike into the gate through REFOK's wiring.
    after = since >= CLIMB_SKIP
    balance, current, measured, since = balance[after], current[after], measured[after], since[after]
    scale = np.max(np.abs(measured))
    if not scale > 0:
        raise FitError("the OTA drives no current into the gate after REFOK")

    # grid over delay, input range and cap; the share is a vector, the tail by least squares
    shares = np.geomspace(1e-4, 0.1, 40)[:, None]
    best = None
    for delay in np.geomspace(0.05e-6, 10e-6, 30):
        enabled = current * boost_enable(since, delay)
        for input_range in np.arange(OTA_RANGE[0], OTA_RANGE[1], 0.01):
            shape = np.tanh(balance / input_range)
            for cap in BOOST_CAPS:
                boost = cap * np.tanh(shares * enabled[None, :] / cap)
                tail = np.sum(shape * (measured - boost * shape), axis=1) / np.sum(shape ** 2)
                tail = np.maximum(tail, 0.0)
                error = np.sum(((tail[:, None] + boost) * shape - measured) ** 2, axis=1)
                index = int(np.argmin(error))
                if best is None or error[index] < best[0] * (1 - 1e-9):
                    best = (error[index], float(tail[index]), float(shares[index, 0]), float(delay), cap,
                            float(input_range))
    _, tail, share, delay, cap, input_range = best

    # refine delay, input range, share and cap around the grid's best; no cap stays none
    capped = cap < 1.0

    def error(x):
        enabled = current * boost_enable(since, math.exp(x[0]))
        shape = np.tanh(balance / x[1])
        limit = math.exp(x[3]) if capped else cap
        boost = limit * np.tanh(math.exp(x[2]) * enabled / limit)
        tail = max(float(np.sum(shape * (measured - boost * shape)) / np.sum(shape ** 2)), 0.0)
        return float(np.sum(((tail + boost) * shape - measured) ** 2)), tail

    # The input range is held to what a differential pair can have, so that
    # the OTA stays slew-limited outside the fitted steps.
    point, _ = refine(lambda x: error(x)[0] if OTA_RANGE[0] <= x[1] <= OTA_RANGE[1] else math.inf,
                      [math.log(delay), input_range, math.log(share), math.log(cap)], [0.1, 0.005, 0.1, 0.1])
    value, tail = error(point)
    delay, input_range, share = float(math.exp(point[0])), float(point[1]), float(math.exp(point[2]))
    cap = float(math.exp(point[3])) if capped else cap
    residual_pct = 100 * math.sqrt(value / len(measured)) / scale
    return {"i_tail": tail, "share": share, "tau_b": delay, "i_cap": cap, "v_ota": input_range}, residual_pct


def fit_onset(points, ratio, setpoint, climb, pulldown):
    """Onset clamp a_o and v_o from the REFOK-low points, where the clamp balances the OTA and the pull-down."""
    vrec = np.array([point["vrec"] for point in points])
    vref = np.array([point["vref"] for point in points])
    gate = np.array([point["gate"] for point in points])
    if len(points) < 2 or np.ptp(vrec) < 0.02:
        raise FitError("the onset clamp needs two or more REFOK-low points 20 mV apart")
    balance = (ratio * vrec - vref - setpoint["v_os"] - setpoint["a_g"] * gate) / climb["v_ota"]
    pull = np.maximum(pulldown - climb["i_tail"] * np.tanh(balance), 1e-12)
    drop = CLAMP_SLOPE * np.log(np.expm1(pull / CLAMP_CURRENT))
    matrix = np.column_stack([vrec, -np.ones_like(vrec)])
    (scale, shift), *_ = np.linalg.lstsq(matrix, gate + drop, rcond=None)
    if scale <= 0:
        raise FitError("the onset clamp's gate falls as VREC rises")
    residual = 1e3 * ((gate + drop + shift) / scale - vrec)
    return {"a_o": float(scale), "v_o": float(shift / scale)}, residual


def onset_slope(points):
    """Onset level at 36 uA in the shunt and its slope per decade of shunt current."""
    current = np.array([point["shunt"] for point in points])
    vrec = np.array([point["vrec"] for point in points])
    slope, level = np.polyfit(np.log10(current / 36e-6), vrec, 1)
    return float(level), float(slope)


def fit_limiter(corner, idle):
    """Runs of the limiter with the reference, and its model parameters."""
    figures = {}
    print("model: limiter coupling and Miller capacitance", flush=True)
    capacitors = miller_capacitors(corner.netlist.read_text(errors="replace"))
    corner.run("coupling", coupling_deck(corner, capacitors))
    wave = corner.read("coupling.dat", ["time", "v(vrec)", "v(xlimiter.gate)", "i(vramp)"])
    miller = window_mean(wave["time"], np.abs(wave["i(vramp)"]), 100e-9, 190e-9) / 1e6
    vrec = window_mean(wave["time"], wave["v(vrec)"], 150e-9, 190e-9)
    gate = window_mean(wave["time"], wave["v(xlimiter.gate)"], 150e-9, 190e-9)
    if not (0.05 < gate / vrec < 1.0) or miller <= 0:
        raise FitError(f"the gate moved {gate:.3g} V for {vrec:.3g} V of VREC: not a capacitive divider")
    parameters = {"c_m": miller, "c_g": miller * (vrec / gate - 1)}

    print("model: limiter DC points, REFOK low", flush=True)
    corner.run("limiter_low", limiter_deck(corner, "limiter_low points with REFOK low",
                                           staircase(LOW_LEVELS, LOW_HOLDS), "vrefokl refok_l 0 0",
                                           sum(LOW_HOLDS), "10p"))
    low = dc_points(corner.read("limiter_low.dat", ["time"] + LIMITER_VECTORS), LOW_LEVELS, LOW_HOLDS, 2e-6)

    print("model: limiter DC points, REFOK high", flush=True)
    corner.run("limiter_high", limiter_deck(corner, "limiter_high points with REFOK high",
                                            staircase(HIGH_LEVELS, HIGH_HOLDS), "vrefokl refok_l refok 0",
                                            sum(HIGH_HOLDS), "10p"))
    high = dc_points(corner.read("limiter_high.dat", ["time"] + LIMITER_VECTORS), HIGH_LEVELS, HIGH_HOLDS, 5e-6)

    points = low + high
    ratio = float(np.mean([point["tap"] / point["vrec"] for point in points]))
    parameters["k_t"] = ratio
    parameters["g_div"] = float(np.mean([point["sense"] / point["vrec"] for point in points]))

    # Take the shunt law from the REFOK-high points alone, because before
    # REFOK the onset clamp's own path adds microamps to the limiter's current.
    rest = idle["limiter"]
    for _ in range(3):
        for point in points:
            point["shunt"] = point["current"] - rest
        usable = [point for point in high if point["shunt"] > 0.5e-6]
        shunt, shunt_residual = fit_shunt([p["gate"] for p in usable], [p["shunt"] for p in usable])
        rest = max(idle["limiter"] - float(shunt_current(shunt, idle["gate"])), 0.0)
    parameters.update(shunt)
    parameters["v_lo"] = idle["gate"]
    figures["limiter_shunt_residual_pct"] = worst(shunt_residual)

    setpoint, setpoint_residual = fit_setpoint(high, ratio)
    parameters.update(setpoint)
    figures["limiter_setpoint_residual_mv"] = worst(setpoint_residual)
    figures["limiter_setpoint_v"] = high[1]["vrec"]
    figures["limiter_knee_v"] = high[0]["vrec"]
    figures["limiter_knee_shunt_ua"] = 1e6 * high[0]["shunt"]

    print("model: limiter REFOK steps", flush=True)
    climbs = []
    for name, level in STEP_LEVELS.items():
        refok = f"brefokl refok_l 0 v=v(vrec)*(time > {STEP_AT:g} ? 1 : 0)"
        title = f"step_{name} REFOK step of the limiter at {level * 1e6:.0f} uA"
        corner.run(f"step_{name}", limiter_deck(corner, title, f"dc {level:g}", refok, STEP_END, WAKE_STORE, "10n"))
        wave = corner.read(f"step_{name}.dat", ["time"] + LIMITER_VECTORS)
        grid, signals, current = ota_current(wave, parameters["c_m"], parameters["c_g"], STEP_AT - 1e-6, STEP_END)
        climbs.append({"grid": grid, "signals": signals, "current": current, "at": STEP_AT})
        before = window_mean(wave["time"], wave["v(vrec)"], STEP_AT - 1e-6, STEP_AT)
        earlier = window_mean(wave["time"], wave["v(vrec)"], STEP_AT - 2e-6, STEP_AT - 1e-6)
        if abs(before - earlier) > DC_SETTLED_V:
            raise FitError(f"the onset level at {level * 1e6:.0f} uA has not settled before REFOK: VREC moves "
                           f"{1e3 * abs(before - earlier):.2f} mV between windows")
        plateau = window_mean(wave["time"], wave["i(vlim)"], STEP_AT - 1e-6, STEP_AT)
        bias = window_mean(wave["time"], wave["i(viblim)"], STEP_AT - 1e-6, STEP_AT)
        rise = np.interp(STEP_AT + 2e-6, wave["time"], wave["v(vrec)"]) - np.interp(STEP_AT + 0.5e-6, wave["time"],
                                                                                      wave["v(vrec)"])
        figures[f"limiter_onset_{name}_v"] = before
        figures[f"limiter_onset_{name}_ua"] = 1e6 * plateau
        figures[f"limiter_climb_{name}_v_per_us"] = rise / 1.5
        climbs[-1]["bias"] = bias

    climb, climb_residual = fit_climb(climbs, setpoint, shunt, ratio)
    parameters["v_ota"] = climb["v_ota"]
    parameters["share"] = climb["share"]
    parameters["tau_b"] = climb["tau_b"]
    parameters["i_cap"] = climb["i_cap"]
    bias = float(np.mean([item["bias"] for item in climbs]))
    if bias <= 0:
        raise FitError("the reference sends no bias current to the limiter")
    parameters["tail_ratio"] = climb["i_tail"] / bias
    figures["limiter_climb_residual_pct"] = climb_residual

    # pre-REFOK pull-down: its current from the REFOK-low points, its turn-on from a ramp
    extra = [point["current"] - float(shunt_current(shunt, point["gate"])) - rest for point in low[:2]]
    if min(extra) <= 0:
        raise FitError("the REFOK-low points draw no more than the shunt law gives, so there is no pull-down to fit")
    gate = float(np.mean([point["gate"] for point in low[:2]]))
    corner.run("pulldown", pulldown_deck(corner))
    wave = corner.read("pulldown.dat", ["time", "v(vrec)", "v(xlimiter.gate)"])
    pulldown, pulldown_residual = fit_pulldown(wave, parameters["c_m"], parameters["c_g"], float(np.mean(extra)), gate)
    parameters.update(pulldown)
    figures["limiter_pulldown_residual_mv"] = pulldown_residual

    # the clamp balances the pull-down at each point's own gate voltage
    pulls = pulldown["i_pd"] * np.tanh(np.array([point["gate"] for point in low]) / pulldown["v_ps"])
    onset, onset_residual = fit_onset(low, ratio, setpoint, climb, pulls)
    parameters.update(onset)
    parameters["i_c"] = CLAMP_CURRENT
    parameters["v_c"] = CLAMP_SLOPE
    figures["limiter_onset_residual_mv"] = worst(onset_residual)
    level, slope = onset_slope(low)
    figures["limiter_onset_level_v"] = level
    figures["limiter_onset_slope_mv_per_decade"] = 1e3 * slope

    # supply: what the idle point draws beyond the shunt and the tail
    tail = parameters["tail_ratio"] * idle["ib_lim"]
    parameters["i_q"] = max(idle["limiter"] - float(shunt_current(shunt, idle["gate"])) - tail, 0.0)
    return parameters, figures


# reference

def timer_model(time, vrec, head, timer, step):
    """Time at which the model's REFOK timer passes half way on a measured VREC."""
    grid = np.arange(time[0], time[-1], step)
    headroom = sigmoid((np.interp(grid, time, vrec) - head) / HEAD_WIDTH)
    state = 0.0
    empty = 5e-8
    for index, value in enumerate(headroom):
        rate = value / timer + (1 - value) / empty
        target = value / timer / rate
        state = target + (state - target) * math.exp(-step * rate)
        if state >= 0.5:
            return float(grid[index])
    return None


def fit_timer(slow, fast):
    """Headroom level and timer constant that reproduce REFOK on both ramps.

    slow and fast hold time, vrec and the measured REFOK rise."""
    def crossing(wave, level):
        above = np.nonzero(wave["vrec"] >= level)[0]
        return float(wave["time"][above[0]]) if len(above) else None

    # first guess with a sharp headroom: REFOK follows the crossing by the same delay on both ramps
    low, high = 0.5, min(np.max(slow["vrec"]), np.max(fast["vrec"])) - 0.01
    mismatch = None
    for _ in range(40):
        middle = 0.5 * (low + high)
        slow_cross, fast_cross = crossing(slow, middle), crossing(fast, middle)
        mismatch = (slow["rise"] - slow_cross) - (fast["rise"] - fast_cross)
        if mismatch > 0:
            low = middle
        else:
            high = middle
    head = 0.5 * (low + high)
    delay = fast["rise"] - crossing(fast, head)
    if delay <= 0:
        raise FitError("REFOK rises before VREC reaches the headroom level")
    timer = delay / math.log(2)

    # refine on the model's own smooth headroom
    def errors(head, timer):
        result = []
        for wave, step in ((slow, 20e-9), (fast, 5e-9)):
            moment = timer_model(wave["time"], wave["vrec"], head, timer, step)
            if moment is None:
                return None
            result.append(moment - wave["rise"])
        return np.array(result)

    for _ in range(6):
        now = errors(head, timer)
        if now is None:
            raise FitError("the model's REFOK does not rise on the measured ramps")
        if np.max(np.abs(now)) < 5e-9:
            break
        by_head = errors(head + 2e-3, timer)
        by_timer = errors(head, timer * 1.02)
        if by_head is None or by_timer is None:
            break
        jacobian = np.column_stack([(by_head - now) / 2e-3, (by_timer - now) / (0.02 * timer)])
        try:
            change = np.linalg.solve(jacobian, -now)
        except np.linalg.LinAlgError:
            break
        head += float(np.clip(change[0], -0.05, 0.05))
        timer = max(timer + float(np.clip(change[1], -0.5 * timer, 0.5 * timer)), 1e-8)
    final = errors(head, timer)
    if final is None:
        raise FitError("the model's REFOK does not rise on the measured ramps")
    return {"v_head": head, "tau_t": timer}, 1e6 * final


def vref_model(time, vrec, head, final, tau, step=10e-9):
    grid = np.arange(time[0], time[-1], step)
    target = final * sigmoid((np.interp(grid, time, vrec) - head) / HEAD_WIDTH)
    return grid, lag(target, step, tau)


def fit_vref_lag(time, vrec, vref, head, final):
    """Time constant of VREF's lag on the wake-up-shaped ramp."""
    def error(tau):
        grid, model = vref_model(time, vrec, head, final, tau)
        return float(np.sqrt(np.mean((model - np.interp(grid, time, vref)) ** 2)))

    best = min((error(tau), tau) for tau in np.geomspace(20e-9, 20e-6, 40))
    point, value = refine(lambda x: error(math.exp(x[0])), [math.log(best[1])], [0.1])
    return float(math.exp(point[0])), 1e3 * value


def idle_point(wave):
    """Each block's current at the idle point, once settled."""
    end = PD_HIGH - 0.5e-6
    result = {}
    names = {"limiter": "i(vlim)", "sense": "i(vsense)", "reference": "i(vref)", "pgood": "i(vpg)",
             "loadswitch": "i(vsw)", "rectifier": "i(vrect)", "ib_lim": "i(viblim)", "ib_cmp": "i(vibcmp)",
             "total": "i(vsupply)"}
    for key, name in names.items():
        sign = -1 if key == "total" else 1
        now = sign * window_mean(wave["time"], wave[name], end - IDLE_WINDOW, end)
        before = sign * window_mean(wave["time"], wave[name], end - 2 * IDLE_WINDOW, end - IDLE_WINDOW)
        if abs(now - before) > max(DC_SETTLED_RATIO * abs(now), 2e-9):
            raise FitError(f"the idle current of {key} has not settled: {before * 1e9:.1f} nA, then {now * 1e9:.1f} nA")
        result[key] = now
    result["gate"] = window_mean(wave["time"], wave["v(xlimiter.gate)"], end - IDLE_WINDOW, end)
    result["vref"] = window_mean(wave["time"], wave["v(vref)"], end - IDLE_WINDOW, end)
    result["pd"] = -window_mean(wave["time"], wave["i(vpd)"], IDLE_END - 4e-6, IDLE_END)
    return result


def fit_reference(corner):
    """Slow ramp with the idle point, wake-up-shaped ramp, and the reference's parameters."""
    figures = {}
    print("model: reference on a 100 us ramp, then idle at 1.5 V", flush=True)
    source = pwl([(0, 0), (SLOW_RAMP, IDLE_VREC), (IDLE_END, IDLE_VREC)])
    pdrive = pwl([(0, 0), (PD_HIGH, 0), (PD_HIGH + 100e-9, IDLE_VREC), (IDLE_END, IDLE_VREC)])
    deck, columns = reference_deck(corner, "slowramp reference on a 100 us ramp, idle currents at its end", source,
                                   IDLE_END, pdrive, "20n")
    corner.run("slowramp", deck)
    slow = corner.read("slowramp.dat", columns)
    idle = idle_point(slow)

    print("model: reference on a wake-up-shaped ramp", flush=True)
    deck, columns = reference_deck(corner, "wakeramp reference on a wake-up-shaped ramp", wake_ramp(),
                                   WAKE_RAMP_END, "0", "10n")
    corner.run("wakeramp", deck)
    fast = corner.read("wakeramp.dat", columns)

    final = idle["vref"]
    tail = slow["time"] >= PD_HIGH - 2 * IDLE_WINDOW
    if final < 0.2 or np.ptp(slow["v(vref)"][tail & (slow["time"] < PD_HIGH)]) > 0.002 * final:
        raise FitError(f"VREF ends at {final:.4g} V or still moves: the reference did not settle")
    slow_rise = first_rise(slow, "v(refok)")
    fast_rise = first_rise(fast, "v(refok)")
    timer, timer_residual = fit_timer({"time": slow["time"], "vrec": slow["v(vrec)"], "rise": slow_rise},
                                      {"time": fast["time"], "vrec": fast["v(vrec)"], "rise": fast_rise})
    tau, vref_residual = fit_vref_lag(fast["time"], fast["v(vrec)"], fast["v(vref)"], timer["v_head"], final)

    fast_end = fast["v(vref)"][-1]
    if abs(fast_end - final) > 0.01 * final:
        raise FitError(f"VREF ends the wake-up-shaped ramp at {fast_end:.4g} V against {final:.4g} V")
    parameters = {
        "vref0": final, "tau_r": tau, "v_head": timer["v_head"], "v_hw": HEAD_WIDTH, "tau_t": timer["tau_t"],
        "ib_lim": idle["ib_lim"], "ib_cmp": idle["ib_cmp"], "i_pd": idle["pd"],
        "i_q": max(idle["reference"] - idle["ib_lim"] - idle["ib_cmp"], 0.0),
    }
    figures["reference_refok_slow_vrec_v"] = float(np.interp(slow_rise, slow["time"], slow["v(vrec)"]))
    figures["reference_refok_wake_us"] = 1e6 * fast_rise
    figures["reference_timer_residual_us"] = worst(timer_residual)
    figures["reference_vref_residual_mv"] = vref_residual
    for key in ("limiter", "reference", "pgood", "loadswitch", "rectifier", "total"):
        figures[f"idle_{key}_ua"] = 1e6 * idle[key]
    return parameters, figures, idle


# power-good and switch

def fit_thresholds(wave):
    """VRISE, VFALL and the comparator delay from a slow and a fast triangle."""
    time, vrec = wave["time"], wave["v(vrec)"]
    rises, falls = logic_edges(time, wave["v(pgood)"], vrec)
    if len(rises) != 2 or len(falls) != 2:
        raise FitError(f"expected two rising and two falling PGOOD edges, found {len(rises)} and {len(falls)}")
    if not rises[0] < falls[0] < rises[1] < falls[1]:
        raise FitError("the PGOOD edges are out of order")
    rows, levels = [], []
    for moment, rising in ((rises[0], True), (falls[0], False), (rises[1], True), (falls[1], False)):
        # slope over the 0.2 us before the edge, which the edge itself does not disturb
        rate = float(np.interp(moment, time, vrec) - np.interp(moment - 0.2e-6, time, vrec)) / 0.2e-6
        if (rate <= 0) == rising:
            raise FitError("VREC moves the wrong way at a PGOOD edge")
        rows.append([1.0, 0.0, rate] if rising else [0.0, 1.0, rate])
        levels.append(float(np.interp(moment, time, vrec)))
    (rise, fall, delay), *_ = np.linalg.lstsq(np.array(rows), np.array(levels), rcond=None)
    if delay < 0:
        raise FitError(f"the comparator delay comes out negative ({delay * 1e9:.0f} ns)")
    residual = 1e3 * (np.array(rows) @ np.array([rise, fall, delay]) - np.array(levels))
    vref = window_mean(time, wave["v(vref)"], TRIANGLE[2][0], time[-1])
    return {"rise": float(rise), "fall": float(fall), "delay": float(delay), "vref": vref,
            "edges": rises + falls}, residual


def comparator_delay(tau, hysteresis, overdrive_rate=25e3):
    """Model delay from the threshold crossing to PGOOD at half VREC, on a ramp."""
    step = tau / 200
    state, since = -1.0, -10 * tau
    moment = since
    while moment < 50 * tau:
        drive = COMPARATOR_GAIN * (overdrive_rate * moment + (state + 1) * hysteresis / 2)
        state += step / tau * (math.tanh(drive) - state)
        moment += step
        if state >= 0:
            return moment
    return None


def fit_pgood(corner, idle):
    figures = {}
    print("model: power-good triangle and switch edge", flush=True)
    corner.run("triangle", pgood_deck(corner))
    wave = corner.read("triangle.dat", ["time"] + PGOOD_VECTORS)
    levels, residual = fit_thresholds(wave)

    # comparator time constant that gives the measured delay on the slow ramp
    low, high = 1e-9, 20e-6
    for _ in range(40):
        middle = math.sqrt(low * high)
        delay = comparator_delay(middle, levels["rise"] - levels["fall"])
        if delay is None or delay > levels["delay"]:
            high = middle
        else:
            low = middle
    tau = math.sqrt(low * high)
    parameters = {
        "k_rise": levels["rise"] / levels["vref"], "k_fall": levels["fall"] / levels["vref"],
        "gain": COMPARATOR_GAIN, "tau_c": tau, "ib_nom": idle["ib_cmp"], "i_q": max(idle["pgood"], 0.0),
    }
    figures.update({"pgood_vrise_v": levels["rise"], "pgood_vfall_v": levels["fall"],
                    "pgood_delay_us": 1e6 * levels["delay"], "pgood_threshold_residual_mv": worst(residual)})

    # gate ramp of the switch from SW_N's fall at the first rise
    time, vrec, gate = wave["time"], wave["v(vrec)"], wave["v(sw_n)"]
    edge = levels["edges"][0]
    after = time >= edge - 2e-6
    ratio = gate[after] / vrec[after]
    moments = time[after]
    upper = np.nonzero(ratio < 0.9)[0]
    if not len(upper):
        raise FitError("SW_N never falls after PGOOD rises")
    lower = np.nonzero((ratio < 0.1) & (np.arange(len(ratio)) > upper[0]))[0]
    if not len(lower):
        raise FitError("SW_N never falls under a tenth of VREC")
    fall = float(moments[lower[0]] - moments[upper[0]])
    return parameters, figures, fall


def fit_conductance(drive, conductance):
    """Switch conductance g_k softplus((drive - v_t)/v_w) over the points above 5 % of its greatest value."""
    drive, conductance = np.asarray(drive, float), np.asarray(conductance, float)
    strong = conductance > 0.05 * np.max(conductance)
    if np.count_nonzero(strong) < 5:
        raise FitError("the switch conducts at too few points of the sweep")
    threshold, width, scale = fit_softplus(drive[strong], conductance[strong], 1, np.arange(0.1, 1.2, 0.01),
                                           np.arange(0.01, 0.2, 0.005))
    model = scale * softplus((drive[strong] - threshold) / width)
    residual = 100 * (model - conductance[strong]) / conductance[strong]
    return {"g_k": scale, "v_t": threshold, "v_w": width}, residual


def fit_switch(corner, fall, idle):
    """Switch conductance against gate drive, and its gate's ramp time."""
    corner.run("switch", switch_deck(corner))
    wave = corner.read("switch.dat", ["v-sweep", "v(sw_n)", "i(vload)"])
    drive = IDLE_VREC - wave["v(sw_n)"]
    conductance = np.abs(wave["i(vload)"]) / 0.01
    parameters, residual = fit_conductance(drive, conductance)
    parameters["tau_g"] = fall / math.log(9)
    parameters["i_q"] = max(idle["loadswitch"], 0.0)
    figures = {"loadswitch_ron_ohm": 1 / conductance[np.argmax(drive)],
               "loadswitch_residual_pct": worst(residual), "loadswitch_gate_fall_us": 1e6 * fall}
    return parameters, figures


# entry points

def fit(corner):
    """Block runs and fits at the corner: (parameters, figures)."""
    try:
        return fit_blocks(corner)
    except MeasureError as error:
        raise FitError(str(error)) from error


def fit_blocks(corner):
    reference, figures, idle = fit_reference(corner)
    limiter, more = fit_limiter(corner, idle)
    figures.update(more)
    pgood, more, fall = fit_pgood(corner, idle)
    figures.update(more)
    loadswitch, more = fit_switch(corner, fall, idle)
    figures.update(more)
    parameters = {"limiter": limiter, "reference": reference, "pgood": pgood, "loadswitch": loadswitch}
    for module, values in parameters.items():
        for name, value in values.items():
            if not math.isfinite(value):
                raise FitError(f"{module} {name} is not finite")
    return parameters, figures


def wakeup_deck(head, top, osdi, source, title):
    vectors = ["v(vrec)", "v(vout)", "v(pgood)", "v(xmacro.refok)", "v(xmacro.vref)"]
    return f"""{title}
{head}
{source}
xmacro rfp rfn vrec vout pgood pd 0 {top}

* storage and sensor load
cstore vrec 0 {WAKE_STORE}
rsensor vout 0 500k
csensor vout 0 1p

* PD driven low through its driver's resistance
vpd pdrive 0 0
rpd pdrive pd 10k

.save {" ".join(vectors)}
.control
{osdi}
stop when v(pgood) > 1.0
tran 1n {WAKE_LIMIT:g} 0 {{step}} uic
let tnow = time[length(time)-1]
if tnow < {WAKE_LIMIT * 0.999:g}
  let tend = tnow + {WAKE_AFTER_PGOOD}
  delete all
  stop when time > $&tend
  resume
end
{wrdata(title.split()[0] + ".dat", vectors)}
.endc
.end
""", ["time"] + vectors


def pgood_time(wave, name):
    """PGOOD's first rise after onset, with REFOK's rise and VREC there, in us and V."""
    rises, _ = logic_edges(wave["time"], wave["v(pgood)"], wave["v(vrec)"])
    rises = [moment for moment in rises if moment >= WAKE_ONSET]
    if not rises:
        raise FitError(f"{name}: PGOOD never rose within {WAKE_LIMIT * 1e6:g} us")
    refok = first_rise({"time": wave["time"], "v(refok)": wave["v(xmacro.refok)"], "v(vrec)": wave["v(vrec)"]},
                       "v(refok)")
    return (1e6 * (rises[0] - WAKE_ONSET), 1e6 * (refok - WAKE_ONSET),
            float(np.interp(refok, wave["time"], wave["v(vrec)"])))


def pgood_edges(wave):
    """PGOOD's edges after onset to the end of the run, where a pulse that
    passes the low level and falls back without reaching the high level counts
    as a rise and a fall."""
    time, vrec, pgood = wave["time"], wave["v(vrec)"], wave["v(pgood)"]
    rises, falls = logic_edges(time, pgood, vrec)
    runts = logic_runts(time, pgood, vrec)
    return len([moment for moment in rises + falls if moment >= WAKE_ONSET]) + \
        2 * len([moment for moment in runts if moment >= WAKE_ONSET])


def wakeup(corner, cards):
    """Model wake-up from a -6 dBm onset, and the Norton-fed wake-up on the transistors and on the model."""
    try:
        return wakeup_runs(corner, cards)
    except MeasureError as error:
        raise FitError(str(error)) from error


def wakeup_runs(corner, cards):
    norton = f"""* Norton feed with no RF, RF pins idle
ifeed 0 vrec pwl(0 0 {WAKE_ONSET:g} 0 {WAKE_ONSET + 1e-9:g} {WAKE_NORTON_A:g})
rnorton vrec 0 {WAKE_NORTON_OHMS:g}
rrfp rfp 0 50
rrfn rfn 0 50"""
    rf = f""".include {corner.root / 'bench' / 'rfsource.spice'}

* -6 dBm available from the reader
xsource srcp srcn 0 rfsource amplitude={RF_AMPLITUDE} onset={WAKE_ONSET:g}
vip srcp rfp 0
vin srcn rfn 0"""
    figures = {}
    print("model: Norton-fed wake-up on the transistors", flush=True)
    deck, columns = wakeup_deck(corner.transistor_head(top=True), "ilmrect", "", norton,
                                "norton_tran Norton-fed wake-up, transistors")
    corner.run("norton_tran", deck.replace("{step}", "20n"))
    (figures["t_pgood_tran_us"], figures["t_refok_tran_us"],
     figures["vrec_at_refok_tran_v"]) = pgood_time(corner.read("norton_tran.dat", columns), "norton_tran")

    print("model: Norton-fed wake-up on the model", flush=True)
    deck, columns = wakeup_deck(corner.model_head(cards, top=True), "ilmrect_model", corner.osdi_lines(), norton,
                                "norton_model Norton-fed wake-up, model")
    corner.run("norton_model", deck.replace("{step}", "20n"))
    (figures["t_pgood_norton_model_us"], figures["t_refok_norton_model_us"],
     figures["vrec_at_refok_norton_model_v"]) = pgood_time(corner.read("norton_model.dat", columns), "norton_model")
    figures["t_pgood_err_us"] = figures["t_pgood_norton_model_us"] - figures["t_pgood_tran_us"]

    print("model: wake-up from a -6 dBm onset on the model", flush=True)
    deck, columns = wakeup_deck(corner.model_head(cards, top=True), "ilmrect_model", corner.osdi_lines(), rf,
                                "rf_model wake-up from a -6 dBm onset, model")
    corner.run("rf_model", deck.replace("{step}", RF_STEP))
    wave = corner.read("rf_model.dat", columns)
    figures["t_pgood_us"], figures["t_refok_us"], figures["vrec_at_refok_v"] = pgood_time(wave, "rf_model")
    figures["rf_pgood_edges"] = pgood_edges(wave)
    return figures
