"""Rectifier fit"""

import math
import re
import time

import numpy as np

from ilmrect.measure import RF_HZ, MeasureError, window_mean
from ilmrect.model.cards import write_cards
from ilmrect.model.fitting import FitError, softplus, worst
from ilmrect.model.sim import wrdata

# Open-circuit source amplitudes near -15, -10, -3 and 0 dBm delivered at tt,
# and the VREC levels held at each. The weakest drive stops at 1.5 V, because
# at ff_hot its forward current at 1.8 V is under the reverse leakage and the
# point settles over hundreds of cycles.
POINTS = (
    ("m15", 0.215, (0.5, 1.0, 1.5)),
    ("m10", 0.43, (0.5, 1.15, 1.8)),
    ("m3", 1.28, (0.5, 1.15, 1.8)),
    ("0", 2.03, (0.5, 1.15, 1.8)),
)
HOLD_OHMS = 100.0
CYCLES = 120
WINDOW_CYCLES = 20
SETTLED_VOLTS = 1e-3
SETTLED_RATIO = 0.01

# the shared RF source (bench/rfsource.spice)
SOURCE_OHMS = 100.0
SERIES_HENRY = 140e-9
SERIES_Q = 30.0
ONSET = "-10.92896n"

OMEGA = 2 * math.pi * RF_HZ
STEP = 30e-12

# fitted parameters, in the order of the model's own
NAMES = (
    "k_forward", "onset_0", "onset_1", "onset_2", "overdrive_knee",
    "leak_1v5", "leak_slope", "pump_0", "pump_1", "g_0", "cin_0", "cin_current", "cin_amplitude", "cin_vrec",
)
# Bounds keep the search among physical values: (low, high, logarithmic).
BOUNDS = {
    "k_forward": (3e-4, 1e-2, True), "overdrive_knee": (0.05, 0.2, True), "onset_0": (0.3, 1.0, False),
    "leak_1v5": (1e-12, 1e-4, True), "leak_slope": (0.03, 0.5, True), "g_0": (0.0, 1e-3, False),
    "cin_0": (1e-14, 3e-13, False), "cin_current": (0.0, 1e-9, False), "cin_amplitude": (0.0, 1e-13, False),
    "cin_vrec": (-5e-14, 5e-14, False),
}
START = {
    "k_forward": 1e-3, "onset_0": 0.65, "onset_1": 0.0, "onset_2": 0.1, "overdrive_knee": 0.1,
    "leak_1v5": 1e-8, "leak_slope": 0.2, "pump_0": 0.0, "pump_1": 1.5,
    "g_0": 1e-5, "cin_0": 1e-13, "cin_current": 0.0, "cin_amplitude": 0.0, "cin_vrec": 0.0,
}
CURRENT_NAMES = NAMES[:7]

# the model's own, not fitted: swing at which the reverse leakage is half on
LEAK_AMPLITUDE = 0.3

# The other capacitance terms only add, so C_in stays positive up to this VREC
# when cin_0 + cin_vrec VREC_LIMIT does.
VREC_LIMIT = 2.5

# weights of the closed-loop fit: points of PCE, mV of VREC, share of the pin amplitude
LOOP_PP = 0.5
LOOP_MV = 3.0
LOOP_AMPLITUDE = 0.05
LOOP_ITERATIONS = 100
LOOP_KNEES = (0.1, 0.15)
CORRECTIONS = 3


def point_names():
    return [f"{label}_{level:.2f}".replace(".", "v") for label, _, levels in POINTS for level in levels]


def point_list():
    return [(label, amplitude, level) for label, amplitude, levels in POINTS for level in levels]


# Model equations, as in model/rectifier.va


def model_terms(parameters, amplitude, vrec):
    p = parameters
    a = np.asarray(amplitude, float)
    v = np.asarray(vrec, float)
    onset = p["onset_0"] + p["onset_1"] * v + p["onset_2"] * v * v
    overdrive = p["overdrive_knee"] * softplus((a - onset) / p["overdrive_knee"])
    forward = p["k_forward"] * overdrive ** 2
    carrier = a * a / (a * a + LEAK_AMPLITUDE ** 2)
    leak = p["leak_1v5"] * (np.exp((v - 1.5) / p["leak_slope"]) - math.exp(-1.5 / p["leak_slope"])) * carrier
    pump = 0.01 * softplus((p["pump_0"] + p["pump_1"] * a) / 0.01)
    power = forward * pump + p["g_0"] * a * a / 2
    capacitance = p["cin_0"] + p["cin_current"] * forward + p["cin_amplitude"] * a * a + p["cin_vrec"] * v
    return {"forward": forward, "current": forward - leak, "power": power, "capacitance": capacitance}


def at_pins(parameters, amplitude, vrec):
    """Model figures at a pin amplitude, as a transient run at the decks' step cap gives them.

    The module's trapezoidal integral reads A low by (w h)^2 / 24 on average
    at a step h, which at 30 ps moves the forward current by about 1 %.
    """
    inside = amplitude * (1 - (OMEGA * STEP) ** 2 / 24)
    terms = model_terms(parameters, inside, vrec)
    return {"current": terms["current"], "power": terms["power"] * (amplitude / inside) ** 2,
            "capacitance": terms["capacitance"]}


def source_impedance():
    loss = OMEGA * SERIES_HENRY / SERIES_Q
    return SOURCE_OHMS + 2 * loss + 1j * OMEGA * 2 * SERIES_HENRY


def pin_amplitude(parameters, source_amplitude, vrec, gain=1.0, steps=60):
    """Pin amplitude of the model behind the source at one held VREC, by bisection.

    gain scales the phasor solution to what a transient run of the model gives.
    """
    source = source_impedance()

    def excess(a):
        terms = at_pins(parameters, a, vrec)
        admittance = 2 * terms["power"] / a ** 2 + 1j * OMEGA * terms["capacitance"]
        return gain * abs(source_amplitude / (1 + source * admittance)) - a

    low, high = 1e-3, 2 * source_amplitude + 1.0
    if excess(low) < 0 or excess(high) > 0:
        raise FitError(f"no pin amplitude solves the source at {source_amplitude} V, VREC {vrec} V")
    for _ in range(steps):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Least squares


def levenberg_marquardt(residual, start, iterations=200):
    """Minimise the sum of squared residuals from start, by Levenberg-Marquardt with a numeric Jacobian."""
    x = np.array(start, float)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(abs(x[k]), 1e-3)
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - r) / step
        gradient = jacobian.T @ r
        normal = jacobian.T @ jacobian
        improved = False
        while damping < 1e10:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + delta
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                relative = (cost - cost_trial) / max(cost, 1e-30)
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or relative < 1e-10:
            break
    return x, cost


def pack(parameters, names):
    vector = []
    for name in names:
        value = parameters[name]
        if name in BOUNDS:
            low, high, logarithmic = BOUNDS[name]
            if logarithmic:
                value, low, high = math.log(value), math.log(low), math.log(high)
            fraction = min(max((value - low) / (high - low), 1e-6), 1 - 1e-6)
            value = math.log(fraction / (1 - fraction))
        vector.append(value)
    return np.array(vector)


def unpack(vector, names, base):
    parameters = dict(base)
    for name, value in zip(names, vector):
        if name in BOUNDS:
            low, high, logarithmic = BOUNDS[name]
            fraction = 1 / (1 + math.exp(-min(max(value, -40.0), 40.0)))
            if logarithmic:
                value = math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
            else:
                value = low + fraction * (high - low)
        parameters[name] = float(value)
    return parameters


def closed_loop_resistance(points):
    """Output resistance of the transistors behind the source, from the neighbouring held levels."""
    result = []
    for point in points:
        same = [p for p in points if p["label"] == point["label"]]
        order = sorted(same, key=lambda p: p["vrec"])
        position = order.index(point)
        lower = order[max(position - 1, 0)]
        upper = order[min(position + 1, len(order) - 1)]
        slope = (upper["current"] - lower["current"]) / (upper["vrec"] - lower["vrec"])
        result.append(-1 / slope if slope < 0 else math.inf)
    return result


def residuals(points, model):
    """PCE error in points and VREC error in mV at every fit point.

    The VREC error is the error the model would make if the point's held
    source were replaced by the load that gives the point (VREC over the
    transistors' current), behind the same RF source: the current error at the
    held VREC times that load in parallel with the transistors' own output
    resistance behind the source, taken from the neighbouring levels.
    """
    out = []
    for point, rcl, estimate in zip(points, closed_loop_resistance(points), model):
        load = point["vrec"] / point["current"] if point["current"] > 0 else math.inf
        conductance = (0 if math.isinf(load) else 1 / load) + (0 if math.isinf(rcl) else 1 / rcl)
        if conductance <= 0:
            raise FitError(f"point {point['name']} has neither load nor output resistance")
        pce_tran = 100 * point["vrec"] * point["current"] / point["power"]
        pce_model = 100 * estimate["vrec"] * estimate["current"] / estimate["power"]
        out.append({
            "pp": pce_model - pce_tran,
            "mv": 1e3 * (estimate["current"] - point["current"]) / conductance,
            "pce_tran": pce_tran,
            "pce_model": pce_model,
        })
    return out


def fit_parameters(points, start=None):
    """Fit the model's parameters to measured points by least squares, numpy only.

    With start, only the closed-loop step runs, from those parameters.
    """
    if len(points) < 6:
        raise FitError(f"{len(points)} points are too few to fit the rectifier")
    if start:
        return checked(loop_fit(points, start)[0])
    amplitude = np.array([p["amplitude"] for p in points])
    vrec = np.array([p["vrec"] for p in points])
    current = np.array([p["current"] for p in points])
    power = np.array([p["power"] for p in points])
    capacitance = np.array([p["capacitance"] for p in points])

    # Start from the square-law line: sqrt(I) is linear in A and in the onset's terms.
    root = np.sqrt(np.maximum(current, 1e-9))
    matrix = np.column_stack([amplitude, np.ones_like(amplitude), vrec, vrec ** 2]) / root[:, None]
    line = np.linalg.lstsq(matrix, np.ones_like(root), rcond=None)[0]
    if line[0] <= 0:
        raise FitError("the output current does not rise with the pin amplitude")
    start = dict(START, k_forward=float(line[0] ** 2), onset_0=float(-line[1] / line[0]),
                 onset_1=float(-line[2] / line[0]), onset_2=float(-line[3] / line[0]))

    # output current at the measured pin amplitude
    scale = 0.01 * np.abs(current) + 0.2e-6

    def current_error(x):
        terms = model_terms(unpack(x, CURRENT_NAMES, start), amplitude, vrec)
        return (terms["current"] - current) / scale

    x, _ = levenberg_marquardt(current_error, pack(start, CURRENT_NAMES))
    parameters = unpack(x, CURRENT_NAMES, start)

    # input power, linear in pump_0, pump_1 and g_0 given the forward current
    forward = model_terms(parameters, amplitude, vrec)["forward"]
    matrix = np.column_stack([forward, forward * amplitude, amplitude ** 2 / 2]) / power[:, None]
    solution = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)[0]
    parameters.update(pump_0=float(solution[0]), pump_1=float(solution[1]), g_0=float(max(solution[2], 0.0)))

    # input capacitance, linear in its four terms
    matrix = np.column_stack([np.ones_like(amplitude), forward, amplitude ** 2, vrec])
    solution = np.linalg.lstsq(matrix, capacitance, rcond=None)[0]
    parameters.update(cin_0=float(solution[0]), cin_current=float(solution[1]), cin_amplitude=float(solution[2]),
                      cin_vrec=float(solution[3]))

    # The closed-loop search has more than one valley, so it starts from the
    # knee just fitted and from fixed ones, and keeps the best.
    fits = [loop_fit(points, dict(parameters, overdrive_knee=knee))
            for knee in (parameters["overdrive_knee"],) + LOOP_KNEES]
    return checked(min(fits, key=lambda fitted: fitted[1])[0])


def checked(parameters):
    """Refuse parameters whose input capacitance turns negative below VREC_LIMIT."""
    least = parameters["cin_0"] + min(parameters["cin_vrec"] * VREC_LIMIT, 0.0)
    if least <= 0:
        raise FitError(f"the fitted input capacitance falls to {1e15 * least:.1f} fF at VREC {VREC_LIMIT} V")
    return parameters


def loop_fit(points, parameters):
    """Fit all parameters behind the source, as the points were run, and give the cost."""
    x, cost = levenberg_marquardt(lambda x: loop_error(points, unpack(x, NAMES, parameters)), pack(parameters, NAMES),
                                  iterations=LOOP_ITERATIONS)
    return unpack(x, NAMES, parameters), cost


def loop_error(points, parameters):
    """Residuals of the closed-loop fit: the figures that judge it, and the pin amplitude."""
    try:
        estimates = loop_estimates(points, parameters)
    except FitError:
        return np.full(3 * len(points), 1e6)
    errors = []
    for point, estimate, error in zip(points, estimates, residuals(points, estimates)):
        errors.append(error["pp"] / LOOP_PP)
        errors.append(error["mv"] / LOOP_MV)
        errors.append((estimate["amplitude"] - point["amplitude"]) / (LOOP_AMPLITUDE * point["amplitude"]))
    return np.array(errors)


def loop_estimates(points, parameters):
    """Model figures at each point, behind the same source and at the same held VREC."""
    out = []
    for point in points:
        a = pin_amplitude(parameters, point["source_amplitude"], point["vrec"], point.get("gain", 1.0))
        terms = at_pins(parameters, a, point["vrec"])
        out.append({"amplitude": a, "vrec": point["vrec"], "current": float(terms["current"]),
                    "power": float(terms["power"])})
    return out


# Runs


def points_deck(root, head, body_line, control_head, filename, ic=True):
    """Deck of every fit point at once, each behind its own source, with VREC held."""
    lines = ["ilmrect rectifier fit points", head, f".include {root / 'bench' / 'rfsource.spice'}"]
    initial = []
    columns = ["time"]
    for index, (label, amplitude, level) in enumerate(point_list()):
        lines += [
            f"* {label} dBm, VREC {level} V",
            f"xsource{index} srcp{index} srcn{index} 0 rfsource amplitude={amplitude} onset={ONSET}",
            f"vip{index} srcp{index} rfp{index} 0",
            f"vin{index} srcn{index} rfn{index} 0",
            body_line.format(index=index),
            f"rhold{index} vrec{index} hold{index} {HOLD_OHMS:g}",
            f"vhold{index} hold{index} 0 {level}",
        ]
        # Start the stage nodes near their cycle means at tt, so the coupling
        # capacitors need not charge through the bridges.
        middle = 0.5 * level - 0.04
        swing = 0.3 + 0.1 * (level - 0.5)
        initial += [f"v(xdut{index}.mid)={middle:.3f}", f"v(xdut{index}.a1)={swing:.3f}",
                    f"v(xdut{index}.b1)={swing:.3f}", f"v(xdut{index}.a2)={middle + swing:.3f}",
                    f"v(xdut{index}.b2)={middle + swing:.3f}"]
        columns += [f"v(rfp{index})", f"v(rfn{index})", f"i(vip{index})", f"i(vin{index})",
                    f"v(vrec{index})", f"i(vhold{index})"]
    if ic:
        lines.append(".ic " + " ".join(initial))
    lines.append(".save " + " ".join(columns[1:]))
    stop = CYCLES / RF_HZ
    lines += [
        ".control",
        control_head,
        "set num_threads=1",
        f"tran {STEP * 1e12:g}p {stop * 1e9:.5f}n 0 {STEP * 1e12:g}p",
        wrdata(filename, columns[1:]),
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line), columns


def fundamental(time, values, start, stop):
    cosine = window_mean(time, values * np.cos(OMEGA * time), start, stop)
    sine = window_mean(time, values * np.sin(OMEGA * time), start, stop)
    return 2 * complex(sine, cosine)


def measure_points(wave):
    """Cycle means of every point over the last window, after checking it has settled."""
    time = wave["time"]
    stop = time[-1]
    window = WINDOW_CYCLES / RF_HZ
    if stop - 2 * window < time[0]:
        raise FitError("the run is shorter than two averaging windows")
    points = []
    for index, ((label, amplitude, level), name) in enumerate(zip(point_list(), point_names())):
        try:
            vrec = wave[f"v(vrec{index})"]
            current = wave[f"i(vhold{index})"]
            vp, vn = wave[f"v(rfp{index})"], wave[f"v(rfn{index})"]
            ip, inn = wave[f"i(vip{index})"], wave[f"i(vin{index})"]
        except KeyError as error:
            raise FitError(f"point {name} is missing from the run: {error}") from error
        try:
            means = [(window_mean(time, vrec, s, s + window), window_mean(time, current, s, s + window))
                     for s in (stop - 2 * window, stop - window)]
            start = stop - window
            power = window_mean(time, vp * ip + vn * inn, start, stop)
            voltage = fundamental(time, vp - vn, start, stop)
            pin_current = fundamental(time, (ip - inn) / 2, start, stop)
        except MeasureError as error:
            raise FitError(f"point {name}: {error}") from error
        (v_first, i_first), (v_last, i_last) = means
        settled = abs(v_last - v_first) <= SETTLED_VOLTS and abs(i_last - i_first) <= SETTLED_RATIO * abs(i_last)
        if not settled:
            raise FitError(f"point {name} has not settled: VREC moved {1e3 * (v_last - v_first):+.2f} mV and the "
                           f"current {100 * (i_last - i_first) / abs(i_last):+.2f} % between its last two windows")
        if power <= 0 or i_last <= 0:
            raise FitError(f"point {name} takes {power:.3g} W and delivers {i_last:.3g} A: "
                           f"a fit point must rectify")
        admittance = pin_current / voltage
        points.append({
            "name": name, "label": label, "source_amplitude": amplitude, "level": level,
            "vrec": v_last, "current": i_last, "power": power, "amplitude": abs(voltage),
            "capacitance": admittance.imag / OMEGA,
        })
    return points


def check_source(root):
    """Refuse to fit when the shared RF source no longer matches the constants above."""
    text = (root / "bench" / "rfsource.spice").read_text()
    found = re.search(r"^\.subckt rfsource .*lseries=(\S+)", text, re.MULTILINE)
    if not found or found.group(1) != "140n" or "/30" not in text:
        raise FitError("bench/rfsource.spice no longer has lseries=140n and Q = 30, which the fit assumes")


def fit(corner):
    """Fit the rectifier model at the corner from runs of the extracted rectifier alone."""
    check_source(corner.root)

    # transistor points
    deck, columns = points_deck(corner.root, corner.transistor_head(top=False),
                                "xdut{index} rfp{index} rfn{index} vrec{index} 0 rectifier", "", "rectifier_points.dat")
    corner.run("rectifier_points", deck)
    points = measure_points(corner.read("rectifier_points.dat", columns))
    for point in points:
        print(f"model: rectifier point {point['name']}: A {point['amplitude']:.4f} V, VREC {point['vrec']:.4f} V, "
              f"{1e6 * point['current']:.2f} uA, {1e6 * point['power']:.2f} uW, "
              f"{1e15 * point['capacitance']:.1f} fF", flush=True)
    started = time.process_time()
    parameters = fit_parameters(points)

    # The phasor solution of the source misses the transient's own pin
    # amplitude by up to 1 % near resonance, so each point's gain is taken
    # from a run of the fitted model and the closed-loop step is repeated.
    corrected = points
    for attempt in range(CORRECTIONS):
        model_points = model_run(corner, parameters, f"rectifier_model_{attempt + 1}")
        estimates = loop_estimates(corrected, parameters)
        corrected = [dict(point, gain=point.get("gain", 1.0) * run["amplitude"] / estimate["amplitude"])
                     for point, run, estimate in zip(corrected, model_points, estimates)]
        parameters = fit_parameters(corrected, start=parameters)

    # the fitted model at the same points, behind the same sources
    model_points = model_run(corner, parameters, "rectifier_model_points")
    print(f"model: rectifier fit took {time.process_time() - started:.1f} s of CPU in Python", flush=True)
    return {"rectifier": parameters}, figures(points, model_points)


def model_run(corner, parameters, name):
    """The model with these parameters at every fit point."""
    cards = corner.directory / f"{name}_card.spice"
    write_cards(cards, {"rectifier": parameters}, corner.name, modules=["rectifier"])
    deck, columns = points_deck(corner.root, corner.model_head(cards, top=False),
                                "ndut{index} rfp{index} rfn{index} vrec{index} 0 rectifier_fit",
                                corner.osdi_lines(), f"{name}.dat", ic=False)
    corner.run(name, deck)
    return measure_points(corner.read(f"{name}.dat", columns))


def figures(points, estimates):
    errors = residuals(points, estimates)
    out = {}
    for point, error in zip(points, errors):
        out[f"fit_{point['name']}_pp"] = error["pp"]
        out[f"fit_{point['name']}_mv"] = error["mv"]
    out["fit_residual_pp"] = abs(worst(e["pp"] for e in errors))
    out["fit_residual_mv"] = abs(worst(e["mv"] for e in errors))
    return out
