"""Block model and fit tests"""

import math

import numpy as np
import pytest

from ilmrect.model import blocks
from ilmrect.model.sim import Corner, SimulationError
from model_decks import printed, run_modules


def close(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * abs(expected)


# Worst residual


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_residual_either_order(values):
    print("worst residual:", values)
    assert blocks.worst(values) == -3.0


def test_worst_residual_refuses_nothing():
    with pytest.raises(blocks.FitError):
        blocks.worst([])
    with pytest.raises(blocks.FitError):
        blocks.worst([1.0, math.nan])


# Power-good thresholds and delay


def triangle_wave(rise, fall, delay, vref=0.6, step=1e-9):
    time = np.arange(0, blocks.TRIANGLE[-1][0], step)
    corners = np.array(blocks.TRIANGLE)
    vrec = np.interp(time, corners[:, 0], corners[:, 1])
    high, switch_at, pgood = False, None, np.zeros_like(time)
    for index in range(len(time)):
        wanted = vrec[index] > rise if not high else vrec[index] > fall
        if wanted != high and switch_at is None:
            switch_at = time[index] + delay
        if switch_at is not None and time[index] >= switch_at:
            high, switch_at = not high, None
        pgood[index] = vrec[index] if high else 0.0
    return {"time": time, "v(vrec)": vrec, "v(vref)": np.full_like(time, vref), "v(pgood)": pgood,
            "v(sw_n)": vrec - pgood, "v(vout)": pgood}


def test_thresholds_and_delay_from_two_triangles():
    print("power-good: VRISE 1.46 V, VFALL 1.35 V, delay 0.3 us")
    levels, residual = blocks.fit_thresholds(triangle_wave(1.46, 1.35, 0.3e-6))
    assert close(levels["rise"], 1.46)
    assert close(levels["fall"], 1.35)
    assert close(levels["delay"], 0.3e-6)
    assert max(abs(value) for value in residual) < 2


def test_thresholds_swapped_are_not_read_as_equal():
    print("power-good: VRISE 1.40 V, VFALL 1.30 V")
    levels, _ = blocks.fit_thresholds(triangle_wave(1.40, 1.30, 0.1e-6))
    assert close(levels["rise"], 1.40) and close(levels["fall"], 1.30)


def test_missing_edge_fails():
    print("power-good: a triangle that never reaches VRISE")
    with pytest.raises(blocks.FitError, match="edges"):
        blocks.fit_thresholds(triangle_wave(1.8, 1.3, 0.1e-6))


@pytest.mark.parametrize("runt, edges", [(0.0, 1), (0.42, 3), (0.25, 1)])
def test_wakeup_edges_count_a_runt_as_two(runt, edges):
    print(f"wake-up: PGOOD pulses to {runt:g} of VREC at 4 us and rises at 7 us")
    time = np.arange(0, 10e-6, 1e-9)
    vrec = np.minimum(time / 3e-6, 1) * 1.4
    pgood = vrec * (runt * ((time > 4e-6) & (time < 4.3e-6)) + (time > 7e-6))
    assert blocks.pgood_edges({"time": time, "v(vrec)": vrec, "v(pgood)": pgood}) == edges


def test_comparator_time_constant_gives_its_delay():
    print("power-good: model delay grows with the time constant")
    short = blocks.comparator_delay(0.4e-6, 0.1)
    long = blocks.comparator_delay(0.8e-6, 0.1)
    # the state crosses zero about tau ln 2 after it starts to move
    assert 0.6 < (long - short) / 0.4e-6 < 0.8


# Reference


def ramp(stop, top, rise, step):
    time = np.arange(0, stop, step)
    return time, np.interp(time, [0, rise, stop], [0, top, top])


def test_timer_recovers_headroom_and_delay():
    print("reference: v_head 1.04 V, tau_t 3 us, from a slow and a fast ramp")
    head, timer = 1.04, 3e-6
    waves = []
    for stop, rise, step in ((140e-6, 100e-6, 20e-9), (20e-6, 3e-6, 5e-9)):
        time, vrec = ramp(stop, 1.5, rise, step)
        moment = blocks.timer_model(time, vrec, head, timer, step)
        waves.append({"time": time, "vrec": vrec, "rise": moment})
    fitted, residual = blocks.fit_timer(*waves)
    assert close(fitted["v_head"], head)
    assert close(fitted["tau_t"], timer)
    assert max(abs(value) for value in residual) < 0.02


def test_vref_lag_recovers_time_constant():
    print("reference: VREF lag of 0.7 us")
    time, vrec = ramp(15e-6, 1.6, 3e-6, 10e-9)
    grid, vref = blocks.vref_model(time, vrec, 1.0, 0.6, 0.7e-6)
    tau, residual = blocks.fit_vref_lag(grid, np.interp(grid, time, vrec), vref, 1.0, 0.6)
    assert close(tau, 0.7e-6)
    assert residual < 1


def idle_wave(drift=0.0):
    time = np.arange(0, blocks.IDLE_END + 25e-9, 50e-9)
    wave = {"time": time}
    for name, current in (("i(vlim)", 0.4e-6), ("i(vsense)", 0.1e-6), ("i(vref)", 0.5e-6), ("i(vpg)", 0.3e-6),
                          ("i(vsw)", 1e-9), ("i(vrect)", 1e-9), ("i(viblim)", 0.1e-6), ("i(vibcmp)", 0.1e-6)):
        wave[name] = current * (1 + drift * time / blocks.IDLE_END)
    wave["i(vsupply)"] = -1.3e-6 * np.ones_like(time)
    wave["i(vpd)"] = np.where(time > blocks.PD_HIGH, -30e-9, 0.0)
    wave["v(xlimiter.gate)"] = 0.25 * np.ones_like(time)
    wave["v(vref)"] = 0.6 * np.ones_like(time)
    return wave


def test_idle_currents_read_back():
    print("idle: each block's current")
    idle = blocks.idle_point(idle_wave())
    assert close(idle["limiter"], 0.4e-6) and close(idle["reference"], 0.5e-6)
    assert close(idle["total"], 1.3e-6) and close(idle["pd"], 30e-9)


def test_unsettled_idle_fails():
    print("idle: a current still drifting by 20 %")
    with pytest.raises(blocks.FitError, match="not settled"):
        blocks.idle_point(idle_wave(drift=0.2))


# Limiter


def test_shunt_law_recovered():
    print("limiter: shunt law i_k 8e-4 A, v_th 0.66 V, v_k 0.08 V")
    law = {"i_k": 8e-4, "v_th": 0.66, "v_k": 0.08}
    gates = np.array([0.45, 0.52, 0.58, 0.63, 0.69])
    fitted, residual = blocks.fit_shunt(gates, blocks.shunt_current(law, gates))
    for name, value in law.items():
        assert close(fitted[name], value), name
    assert max(abs(value) for value in residual) < 0.1


def test_shunt_law_refuses_two_points():
    with pytest.raises(blocks.FitError):
        blocks.fit_shunt([0.5, 0.6], [1e-5, 1e-4])


def test_setpoint_recovered():
    print("limiter: setpoint offset -20 mV, gate slope 0.03")
    ratio, gate = 0.343, np.array([0.47, 0.55, 0.62, 0.69])
    vref = 0.605
    vrec = (vref - 0.02 + 0.03 * gate) / ratio
    points = [{"vrec": v, "vref": vref, "gate": g} for v, g in zip(vrec, gate)]
    fitted, residual = blocks.fit_setpoint(points, ratio)
    assert close(fitted["v_os"], -0.02) and close(fitted["a_g"], 0.03)
    assert max(abs(value) for value in residual) < 0.01


def climb_case(parameters, shunt, ratio, setpoint):
    climbs = []
    for offset in (0.2, 0.1):
        grid = np.arange(-1e-6, 16e-6, 50e-9)
        vrec = 1.75 - offset * np.exp(-np.maximum(grid, 0) / 3e-6)
        gate = np.full_like(grid, 0.55 + offset)
        vref = np.full_like(grid, 0.605)
        balance = ratio * vrec - vref - setpoint["v_os"] - setpoint["a_g"] * gate
        current = blocks.shunt_current(shunt, gate)
        boost = parameters["i_cap"] * np.tanh(parameters["share"] * current
                                              * blocks.boost_enable(grid, parameters["tau_b"]) / parameters["i_cap"])
        measured = (parameters["i_tail"] + boost) * np.tanh(balance / parameters["v_ota"])
        climbs.append({"grid": grid, "at": 0.0, "current": measured,
                       "signals": {"v(vrec)": vrec, "v(vref)": vref, "v(xlimiter.gate)": gate}})
    return climbs


def test_climb_recovers_tail_boost_and_input_range():
    print("limiter: tail 80 nA, share 0.006, delay 1.5 us, cap 1 uA, input range 0.12 V")
    known = {"i_tail": 80e-9, "share": 0.006, "tau_b": 1.5e-6, "i_cap": 1e-6, "v_ota": 0.12}
    shunt = {"i_k": 8e-4, "v_th": 0.66, "v_k": 0.08}
    setpoint = {"v_os": -0.02, "a_g": 0.03}
    fitted, residual = blocks.fit_climb(climb_case(known, shunt, 0.343, setpoint), setpoint, shunt, 0.343)
    for name, value in known.items():
        assert close(fitted[name], value), (name, fitted[name])
    assert residual < 0.5


def test_onset_clamp_recovered():
    print("limiter: onset clamp a_o 0.84, v_o 0.42 V")
    ratio, setpoint, climb, pulldown = 0.343, {"v_os": -0.02, "a_g": 0.03}, {"i_tail": 80e-9, "v_ota": 0.12}, 8e-6
    points = []
    for vrec in (1.45, 1.49, 1.56, 1.62, 1.66):
        vref = 0.604
        # solve the balance for the gate by bisection
        low, high = 0.0, vrec
        for _ in range(60):
            gate = 0.5 * (low + high)
            balance = (ratio * vrec - vref - setpoint["v_os"] - setpoint["a_g"] * gate) / climb["v_ota"]
            pull = pulldown - climb["i_tail"] * math.tanh(balance)
            push = blocks.CLAMP_CURRENT * float(blocks.softplus((0.84 * (vrec - 0.42) - gate) / blocks.CLAMP_SLOPE))
            low, high = (gate, high) if push > pull else (low, gate)
        points.append({"vrec": vrec, "vref": vref, "gate": gate})
    fitted, residual = blocks.fit_onset(points, ratio, setpoint, climb, pulldown)
    assert close(fitted["a_o"], 0.84) and close(fitted["v_o"], 0.42)
    assert max(abs(value) for value in residual) < 0.1


@pytest.mark.parametrize("saturation", [0.05, 0.3])
def test_pulldown_recovered(saturation):
    print(f"limiter: pre-REFOK pull-down at 0.8 V, width 0.1 V, 8 uA, saturation {saturation} V")
    time = np.arange(0, blocks.PULLDOWN_RAMP, 5e-9)
    vrec = time / blocks.PULLDOWN_RAMP * blocks.PULLDOWN_V
    grid, gate = blocks.gate_model(time, vrec, 2.5e-12, 0.3e-12, 8e-6, 0.8, 0.1, saturation)
    wave = {"time": grid, "v(vrec)": np.interp(grid, time, vrec), "v(xlimiter.gate)": gate}
    extra = 8e-6 * math.tanh(0.55 / saturation)
    fitted, residual = blocks.fit_pulldown(wave, 2.5e-12, 0.3e-12, extra, 0.55)
    assert close(fitted["v_pd"], 0.8) and close(fitted["v_pw"], 0.1)
    assert close(fitted["i_pd"], 8e-6) and close(fitted["v_ps"], saturation)
    assert residual < 2


def staircase_wave(levels, holds, settle):
    """A limiter staircase whose VREC approaches each level with time constant settle."""
    time = np.arange(0, sum(holds) + 10e-9, 20e-9)
    ends = np.cumsum(holds)
    vrec = np.zeros_like(time)
    for index, end in enumerate(ends):
        start = end - holds[index]
        inside = (time >= start) & (time <= end)
        vrec[inside] = 1.75 - 0.05 * np.exp(-(time[inside] - start) / settle)
    wave = {"time": time, "v(vrec)": vrec}
    for name, value in (("v(vref)", 0.605), ("v(xlimiter.gate)", 0.55), ("v(xlimiter.tap)", 0.6),
                        ("i(vlim)", 40e-6), ("i(vsense)", 0.09e-6), ("i(viblim)", 0.11e-6)):
        wave[name] = np.full_like(time, value)
    return wave


def test_settled_points_read_back():
    print("limiter: a staircase that settles in 2 us")
    points = blocks.dc_points(staircase_wave([60e-6, 200e-6], [30e-6, 30e-6], 2e-6), [60e-6, 200e-6],
                              [30e-6, 30e-6], 5e-6)
    assert len(points) == 2 and close(points[1]["vrec"], 1.75) and close(points[0]["current"], 40e-6)


def test_unsettled_point_fails():
    print("limiter: a staircase still climbing (time constant 20 us)")
    with pytest.raises(blocks.FitError, match="not settled"):
        blocks.dc_points(staircase_wave([60e-6], [30e-6], 20e-6), [60e-6], [30e-6], 5e-6)


def test_miller_capacitors_found_in_either_netlist():
    print("limiter: Miller capacitors in a schematic and an extracted netlist")
    schematic = ".subckt limiter VREC VSENSE VREF IBIAS REFOK VSS\nXCM1 GATE VREC sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 MF=1 m=1\n.ends\n"
    extracted = ".subckt limiter VREC VSENSE VREF IBIAS REFOK VSS\nX27 gate VREC sky130_fd_pr__cap_mim_m3_1 l=24.75 w=24.75\nCw16 REFOK gate 1e-14\nCw9 VREC gate 2e-16\n.ends\n"
    assert blocks.miller_capacitors(schematic) == ["xcm0 cma 0 sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 MF=1 m=1"]
    assert blocks.miller_capacitors(extracted) == ["xcm0 cma 0 sky130_fd_pr__cap_mim_m3_1 l=24.75 w=24.75",
                                                   "ccm1 cma 0 2e-16"]


def test_missing_miller_capacitor_fails():
    with pytest.raises(blocks.FitError, match="no capacitor"):
        blocks.miller_capacitors(".subckt limiter VREC VSENSE VREF IBIAS REFOK VSS\n.ends\n")


# Load switch


def test_switch_conductance_recovered():
    print("load switch: g_k 2e-4 S, v_t 0.75 V, v_w 0.06 V")
    drive = np.arange(0, 1.5, 0.01)
    conductance = 2e-4 * blocks.softplus((drive - 0.75) / 0.06)
    fitted, residual = blocks.fit_conductance(drive, conductance)
    assert close(fitted["g_k"], 2e-4) and close(fitted["v_t"], 0.75) and close(fitted["v_w"], 0.06)
    assert max(abs(value) for value in residual) < 0.1


# Runs read back


def test_missing_run_fails(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(SimulationError):
        corner.read("triangle.dat", ["time"] + blocks.PGOOD_VECTORS)


def test_garbled_run_fails(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n", tmp_path)
    (tmp_path / "triangle.dat").write_text(" ".join(["time"] + blocks.PGOOD_VECTORS) + "\n0 1 0.6 0 1 0\n"
                                           "1e-9 1 0.6 x 1 0\n2e-9 1 0.6 0 1 0\n")
    with pytest.raises(SimulationError, match="not numeric"):
        corner.read("triangle.dat", ["time"] + blocks.PGOOD_VECTORS)


# Modules in ngspice


def run_module(tmp_path, cards, body, control):
    modules = ["limiter", "reference", "pgood", "loadswitch"]
    return run_modules(tmp_path, modules, ["block model test", *cards, body], control)


def test_comparator_module_thresholds(tmp_path):
    print("pgood module: VRISE 2.4 VREF and VFALL 2.25 VREF on a slow triangle")
    log = run_module(tmp_path, [".model pgood_fit pgood k_rise=2.4 k_fall=2.25 tau_c=50n ib_nom=100n"], "\n".join([
        "vrec vrec 0 pwl(0 1.0 40u 1.7 80u 1.0)",
        "vref vref 0 0.6",
        "ibias vrec ib 100n",
        "vrefok refok vrec 0",
        "vpd pd 0 0",
        "ndut vrec vref ib refok pd 0 pgood sw_n pgood_fit",
    ]), "\n".join([
        "tran 20n 80u 0 20n uic",
        "let half = v(pgood) - 0.5*v(vrec)",
        "meas tran trise when half=0 rise=1",
        "meas tran tfall when half=0 fall=1",
        "let vrise = 1.0 + 0.7*trise/40u",
        "let vfall = 1.0 + 0.7*(80u - tfall)/40u",
        "print vrise vfall",
    ]))
    assert abs(printed(log, "vrise") - 1.44) < 0.01
    assert abs(printed(log, "vfall") - 1.35) < 0.01


@pytest.mark.parametrize("refok_at, held", [(0.1e-6, True), (30e-6, False)])
def test_comparator_module_holds_the_rising_threshold_while_gated(tmp_path, refok_at, held):
    print("pgood module: VREC passes VRISE and comes back into the band; "
          f"REFOK {'high throughout' if held else 'rises only afterwards'}")
    log = run_module(tmp_path, [".model pgood_fit pgood k_rise=2.4 k_fall=2.25 tau_c=50n ib_nom=100n"], "\n".join([
        "vrec vrec 0 pwl(0 1.0 10u 1.6 20u 1.4)",
        "vref vref 0 0.6",
        "ibias vrec ib 100n",
        f"vrefok refok 0 pwl(0 0 {refok_at:g} 0 {refok_at + 0.1e-6:g} 1.4)",
        "vpd pd 0 0",
        "ndut vrec vref ib refok pd 0 pgood sw_n pgood_fit",
    ]), "\n".join([
        "tran 20n 40u 0 20n uic",
        "meas tran vlate find v(pgood) at=39u",
        "print vlate",
    ]))
    # in the band (1.35 to 1.44 V) PGOOD stays high only if it was high
    assert abs(printed(log, "vlate") - (1.4 if held else 0.0)) < 0.02


def test_reference_module_refok_after_headroom(tmp_path):
    print("reference module: REFOK tau_t ln 2 after VREC passes v_head")
    log = run_module(tmp_path, [".model reference_fit reference v_head=1.0 tau_t=2u tau_r=0.5u"], "\n".join([
        "vrec vrec 0 pwl(0 0 1u 1.5)",
        "ndut vrec pd 0 vref iblim ibcmp refok reference_fit",
        "rlim iblim 0 1meg",
        "rcmp ibcmp 0 1meg",
        "rpd pd 0 1meg",
    ]), "\n".join([
        "tran 5n 6u 0 5n uic",
        "let half = v(refok) - 0.5*v(vrec)",
        "meas tran tready when half=0 rise=1",
        "meas tran vfinal find v(vref) at=5.9u",
        "print tready vfinal",
    ]))
    # VREC passes 1.0 V at 0.667 us
    assert abs(printed(log, "tready") - (0.667e-6 + 2e-6 * math.log(2))) < 0.05e-6
    assert abs(printed(log, "vfinal") - 0.6) < 0.003


def test_limiter_module_holds_its_setpoint(tmp_path):
    print("limiter module: VREC held at VREF/k_t under a Norton feed, REFOK high")
    log = run_module(tmp_path, [".model limiter_fit limiter k_t=0.343 v_os=0 a_g=0 tail_ratio=1"], "\n".join([
        "ifeed 0 vrec 200u",
        "rnorton vrec 0 100k",
        "cstore vrec 0 10p",
        "vref vref 0 0.6",
        "ibias vrec ib 1u",
        "erefok refok 0 vrec 0 1",
        "ndut vrec vrec vref ib refok 0 limiter_fit",
    ]), "\n".join([
        "tran 20n 60u 0 20n uic",
        "meas tran vend avg v(vrec) from=50u to=60u",
        "print vend",
    ]))
    assert abs(printed(log, "vend") - 0.6 / 0.343) < 0.005


def test_switch_module_conducts_when_driven(tmp_path):
    print("loadswitch module: on with SW_N low, off with SW_N at VREC")
    log = run_module(tmp_path, [".model loadswitch_fit loadswitch g_k=1e-3 v_t=0.5 v_w=0.05 tau_g=0.2u"], "\n".join([
        "vrec vrec 0 1.5",
        "vsw sw_n 0 pwl(0 1.5 2u 1.5 2.01u 0)",
        "rload vout 0 10k",
        "ndut vrec vout sw_n 0 loadswitch_fit",
    ]), "\n".join([
        "tran 10n 4u 0 10n uic",
        "meas tran voff find v(vout) at=1.9u",
        "meas tran von find v(vout) at=3.9u",
        "print voff von",
    ]))
    assert printed(log, "voff") < 0.01
    # 1e-3 softplus(20) = 20 mS against 10 kohm
    assert abs(printed(log, "von") - 1.5 * 1e4 / (1e4 + 50)) < 0.005


def test_blocks_find_an_operating_point(tmp_path):
    print("block modules: operating point of the top level's blocks on a Norton feed")
    log = run_module(tmp_path, [
        ".model limiter_fit limiter k_t=0.343",
        ".model reference_fit reference",
        ".model pgood_fit pgood k_rise=2.42 k_fall=2.3",
        ".model loadswitch_fit loadswitch",
    ], "\n".join([
        "ifeed 0 vrec 140u",
        "rnorton vrec 0 15k",
        "nswitch vrec vout sw_n 0 loadswitch_fit",
        "nlimiter vrec vrec vref ib_lim refok 0 limiter_fit",
        "nreference vrec pd 0 vref ib_lim ib_cmp refok reference_fit",
        "npgood vrec vref ib_cmp refok pd 0 pgood sw_n pgood_fit",
        "rsensor vout 0 500k",
        "rpd pd 0 10k",
    ]), "op\nprint v(vrec) v(pgood) v(vout)")
    assert "singular" not in log.lower(), log
    assert abs(printed(log, "v(vrec)") - 0.6 / 0.343) < 0.01
    assert printed(log, "v(pgood)") > 0.95 * printed(log, "v(vrec)")
