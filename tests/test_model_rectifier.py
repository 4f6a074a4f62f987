"""Rectifier model and fit tests"""

import math

import numpy as np
import pytest

from ilmrect.model import pce, rectifier
from ilmrect.model.sim import Corner, SimulationError
from model_decks import ROOT, printed, run_modules


# a tt fit of the extracted rectifier, rounded
CARD = {
    "k_forward": 3.2e-3, "onset_0": 0.856, "onset_1": 0.116, "onset_2": 0.060, "overdrive_knee": 0.2,
    "leak_1v5": 1.1e-7, "leak_slope": 0.079, "pump_0": 0.158, "pump_1": 1.424, "g_0": 9.2e-6,
    "cin_0": 8.4e-14, "cin_current": 0.0, "cin_amplitude": 3.0e-14, "cin_vrec": -1.2e-14,
}


# Model start-up in ngspice


def run_deck(tmp_path, body, control):
    card = tmp_path / "card.spice"
    card.write_text(".model rectifier_fit rectifier " + " ".join(f"{k}={v}" for k, v in CARD.items()) + "\n")
    lines = ["rectifier model start-up", f".include {card}", f".include {ROOT / 'bench' / 'rfsource.spice'}", body]
    return run_modules(tmp_path, ["rectifier"], lines, control)


def test_operating_point_with_carrier_off(tmp_path):
    print("model start-up: operating point, carrier off")
    log = run_deck(tmp_path, "\n".join([
        "xsource srcp srcn 0 rfsource amplitude=0",
        "ndut srcp srcn vrec 0 rectifier_fit",
        "rload vrec 0 15k",
        "cstore vrec 0 10p",
    ]), "op\nprint v(vrec) v(srcp) v(srcn)")
    assert abs(printed(log, "v(vrec)")) < 1e-3
    assert abs(printed(log, "v(srcp)") - printed(log, "v(srcn)")) < 1e-6


def test_uic_start_from_zero(tmp_path):
    print("model start-up: uic from zero at -6 dBm")
    log = run_deck(tmp_path, "\n".join([
        "xsource srcp srcn 0 rfsource amplitude=0.76",
        "ndut srcp srcn vrec 0 rectifier_fit",
        "rload vrec 0 15k",
        "cstore vrec 0 10p",
    ]), "tran 30p 200n 0 30p uic\nmeas tran vend avg v(vrec) from=180n to=200n")
    # about 1.7 V at -6 dBm delivered on 15 kohm, far from zero and not runaway
    assert 1.0 < printed(log, "vend") < 2.5


def test_rf_off_pins_stay_quiet(tmp_path):
    print("model start-up: 2 us with RF off and VREC at 1.5 V")
    log = run_deck(tmp_path, "\n".join([
        "xsource srcp srcn 0 rfsource amplitude=0",
        "ndut srcp srcn vrec 0 rectifier_fit",
        "vrec vrec 0 1.5",
    ]), "tran 1n 2u 0 1n\nlet pins = abs(v(srcp) - v(srcn))\n"
        "meas tran pinmax max pins from=1.5u to=2u\nmeas tran leak avg i(vrec) from=1.5u to=2u")
    assert printed(log, "pinmax") < 1e-3
    # the reverse leakage fades with the carrier
    assert abs(printed(log, "leak")) < 0.02 * CARD["leak_1v5"]


# Fit on a synthetic rectifier


def synthetic_points(parameters):
    points = []
    for label, amplitude, levels in rectifier.POINTS:
        for level in levels:
            a = rectifier.pin_amplitude(parameters, amplitude, level)
            terms = rectifier.at_pins(parameters, a, level)
            points.append({
                "name": f"{label}_{level}", "label": label, "source_amplitude": amplitude, "level": level,
                "vrec": level, "current": float(terms["current"]), "power": float(terms["power"]),
                "amplitude": a, "capacitance": float(terms["capacitance"]),
            })
    return points


def thevenin(parameters, amplitude, vrec=1.2):
    """Open-circuit voltage and output resistance of the characteristic's tangent at one point."""
    step = 1e-4
    current = rectifier.model_terms(parameters, amplitude, vrec)["current"]
    slope = (rectifier.model_terms(parameters, amplitude, vrec + step)["current"]
             - rectifier.model_terms(parameters, amplitude, vrec - step)["current"]) / (2 * step)
    rout = -1 / slope
    return vrec + current * rout, rout


def test_fit_recovers_open_circuit_voltage_and_output_resistance():
    print("fit: synthetic rectifier")
    truth = dict(CARD, overdrive_knee=0.1, leak_1v5=1e-8, leak_slope=0.15)
    fitted = rectifier.fit_parameters(synthetic_points(truth))
    for amplitude in (1.1, 1.4):
        voc_true, rout_true = thevenin(truth, amplitude)
        voc_fit, rout_fit = thevenin(fitted, amplitude)
        print(f"  A {amplitude} V: Voc {voc_true:.4f} -> {voc_fit:.4f} V, Rout {rout_true:.0f} -> {rout_fit:.0f} ohm")
        assert voc_fit == pytest.approx(voc_true, rel=0.01)
        assert rout_fit == pytest.approx(rout_true, rel=0.01)


def test_fit_refuses_a_negative_input_capacitance():
    good = dict(CARD)
    assert rectifier.checked(good) is good
    with pytest.raises(rectifier.FitError, match="input capacitance"):
        rectifier.checked(dict(CARD, cin_vrec=-4e-14))


def test_fit_refuses_too_few_points():
    points = synthetic_points(CARD)[:3]
    with pytest.raises(rectifier.FitError, match="too few"):
        rectifier.fit_parameters(points)


# Fit points from a run


def synthetic_wave(drift=0.0, drop=None):
    """Waveforms of every fit point: a sinusoid at the pins and a steady output."""
    cycles = rectifier.CYCLES
    time = np.linspace(0, cycles / 915e6, cycles * 40 + 1)
    omega = 2 * math.pi * 915e6
    wave = {"time": time}
    for index, (_, _, level) in enumerate(rectifier.point_list()):
        v = 0.5 * np.sin(omega * time)
        i = 50e-6 * np.sin(omega * time) + 50e-6 * np.cos(omega * time)
        wave[f"v(rfp{index})"] = v
        wave[f"v(rfn{index})"] = -v
        wave[f"i(vip{index})"] = i
        wave[f"i(vin{index})"] = -i
        wave[f"v(vrec{index})"] = np.full_like(time, level)
        wave[f"i(vhold{index})"] = 40e-6 * (1 + drift * time / time[-1])
    if drop:
        del wave[drop]
    return wave


def test_points_read_from_a_settled_run():
    points = rectifier.measure_points(synthetic_wave())
    assert len(points) == len(rectifier.point_list())
    first = points[0]
    # 1 V differential peak, 100 uA peak each side in phase and in quadrature
    assert first["amplitude"] == pytest.approx(1.0, rel=1e-3)
    assert first["power"] == pytest.approx(2 * 0.5 * 50e-6 / 2, rel=1e-2)
    assert first["capacitance"] == pytest.approx(1e-4 / (2 * math.pi * 915e6), rel=1e-2)
    assert first["current"] == pytest.approx(40e-6)


def test_unsettled_point_fails():
    print("fit: a current that still drifts 10 % over the run")
    with pytest.raises(rectifier.FitError, match="has not settled"):
        rectifier.measure_points(synthetic_wave(drift=0.1))


def test_missing_point_fails():
    with pytest.raises(rectifier.FitError, match="missing"):
        rectifier.measure_points(synthetic_wave(drop="i(vhold3)"))


def test_garbled_run_fails(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", ROOT)
    deck, columns = rectifier.points_deck(ROOT, "* head", "xdut{index} rfp{index} rfn{index} vrec{index} 0 rectifier",
                                          "", "points.dat")
    (tmp_path / "points.dat").write_text(" ".join(columns) + "\n" + " ".join(["1"] * (len(columns) - 1)) + " x\n")
    with pytest.raises(SimulationError):
        corner.read("points.dat", columns)


def test_missing_run_fails(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", ROOT)
    with pytest.raises(SimulationError, match="cannot read"):
        corner.read("points.dat", ["time"])


def test_nonrectifying_point_fails():
    wave = synthetic_wave()
    wave["i(vhold2)"] = -wave["i(vhold2)"]
    with pytest.raises(rectifier.FitError, match="must rectify"):
        rectifier.measure_points(wave)


# Worst residual


@pytest.mark.parametrize("values", [[0.5, -3.0, 2.0], [-3.0, 2.0, 0.5], [2.0, 0.5, -3.0]])
def test_worst_residual_either_order(values):
    assert rectifier.worst(values) == -3.0


def test_worst_residual_in_figures_either_order():
    points = synthetic_points(CARD)[:3]
    for order in (points, list(reversed(points))):
        estimates = [dict(p) for p in order]
        estimates[0]["current"] *= 1.02
        estimates[-1]["current"] *= 0.95
        figures = rectifier.figures(order, estimates)
        # the 5 % error is the larger in both points and millivolts
        assert figures["fit_residual_pp"] == pytest.approx(abs(figures[f"fit_{order[-1]['name']}_pp"]))
        assert figures["fit_residual_mv"] == pytest.approx(abs(figures[f"fit_{order[-1]['name']}_mv"]))


def test_residual_definition():
    print("fit: VREC error is the current error times the load in parallel with the output resistance")
    points = [
        {"name": "a_0v5", "label": "a", "vrec": 0.5, "current": 100e-6, "power": 200e-6},
        {"name": "a_1v5", "label": "a", "vrec": 1.5, "current": 90e-6, "power": 200e-6},
    ]
    estimates = [{"vrec": 0.5, "current": 101e-6, "power": 200e-6},
                 {"vrec": 1.5, "current": 90e-6, "power": 200e-6}]
    errors = rectifier.residuals(points, estimates)
    load = 0.5 / 100e-6
    rout = 1.0 / 10e-6
    assert errors[0]["mv"] == pytest.approx(1e3 * 1e-6 * load * rout / (load + rout))
    assert errors[0]["pp"] == pytest.approx(100 * 0.5 * 1e-6 / 200e-6)
    assert errors[1]["mv"] == 0 and errors[1]["pp"] == 0


# The pce bench's deck


def test_pce_deck_takes_the_bench_deck(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ROOT)
    tran = pce.deck(corner)
    assert f".include {tmp_path / 'header.spice'}" in tran
    assert "xdut rfp rfn vrec vout pgood pd 0 ilmrect\n" in tran
    assert "\n.param pdbm=-6\n" in tran
    curve = pce.deck(corner, dbm=-12)
    assert "\n.param pdbm=-12\n" in curve and "\n.param pdbm=-6\n" not in curve
    # the deck scales its own first trial from the target
    assert ".param amp={0.76*pow(10, (pdbm + 6)/20)}" in curve


def test_pce_deck_from_a_given_start(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ROOT)
    again = pce.deck(corner, dbm=0, start=(1.2526, 1.9))
    assert "\n.param amp=1.2526\n" in again and "\n.param pdbm=0\n" in again
    # a start above the limiter is held at the deck's ceiling
    assert "\n.param vrec0=1.750\n" in again
    assert "\n.param vrec0=0.339\n" in pce.deck(corner, dbm=-15, start=(0.2148, 0.339))


def test_pce_deck_on_the_model(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ROOT)
    cards = tmp_path / "cards.spice"
    model = pce.deck(corner, dbm=0, cards=cards)
    assert "xdut rfp rfn vrec vout pgood pd 0 ilmrect_model\n" in model
    assert f"pre_osdi {ROOT / 'build' / 'model' / 'rectifier.osdi'}" in model
    assert "xrectifier.mid" not in model and ".ic v(vrec)={vrec0} v(spare)={vmid0}" in model
    # both secant steps keep the next start under the limiter
    assert model.count("if vrecfinal > 1.75") == 2


def test_pce_deck_with_a_settling_trial(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ROOT)
    assert "\n.param settle=0\n" in pce.deck(corner)
    clamped = pce.deck(corner, dbm=0, settle=10e-6)
    assert "\n.param settle=1e-05\n" in clamped and "\n.param settle=0\n" not in clamped
    # the deck carries the length to the waveform in us
    assert "vsettle settle 0 {settle*1e6}" in clamped


def test_pce_deck_refuses_a_bench_without_its_settling_trial(tmp_path):
    root = tmp_path / "root"
    (root / "bench").mkdir(parents=True)
    text = (ROOT / "bench" / "pce.spice").read_text().replace(".param settle=", ".param hold=")
    (root / "bench" / "pce.spice").write_text(text)
    corner = Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", root)
    with pytest.raises(SimulationError, match="'.param settle='"):
        pce.deck(corner, dbm=0, settle=10e-6)


def test_last_trial_amplitude(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trial1_amp_v = 7.6000000e-01\ntrial2_amp_v = 2.1699300e-01\ntrial2_pin_w = 3.2e-05\n")
    assert pce.last_amplitude(log) == pytest.approx(0.216993)
    log.write_text("trial3_amp_v = 2.1430900e-01\ntrial2_amp_v = 2.1699300e-01\n")
    assert pce.last_amplitude(log) == pytest.approx(0.214309)
    log.write_text("trial1_amp_v = 7.6000000e-01\n")
    with pytest.raises(SimulationError, match="no second-trial"):
        pce.last_amplitude(log)


def test_curve_figure_names():
    assert [pce.figure_name(dbm) for dbm in (-15, 0)] == ["pce_m15_pct", "pce_0_pct"]
    assert [pce.vrec_name(dbm) for dbm in (-15, 0)] == ["vrec_m15_v", "vrec_0_v"]


def test_pce_deck_refuses_a_changed_bench(tmp_path):
    root = tmp_path / "root"
    (root / "bench").mkdir(parents=True)
    (root / "bench" / "pce.spice").write_text((ROOT / "bench" / "pce.spice").read_text().replace(".param pdbm=", ".param dbm="))
    corner = Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", root)
    with pytest.raises(SimulationError, match="has changed"):
        pce.deck(corner, dbm=-12)
