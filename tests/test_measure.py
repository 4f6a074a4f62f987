"""Measurement module tests"""

import math
import re

import numpy as np
import pytest

from ilmrect import measure

FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY


def write_wave(path, columns, data):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")
    return path


# pin amplitude that delivers -6 dBm into 2 x 1 kohm
MINUS_6_DBM_V = math.sqrt(10**(-6 / 10) * 1e-3 * 1000.0)


def rf_wave(tmp_path, amplitude=MINUS_6_DBM_V, resistance=1000.0, vrec=1.2, rload=15e3, store=0.0, cycles=40, sign=1.0,
            target=-6.0, settle_us=0.0, drift=0.0, points=200):
    """A differential sine into a resistive input, so each pin takes amplitude**2 / (2 R) on average.

    drift is VREC's slope in V/s, with VREC reaching vrec at the end of the run.
    """
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    vp = amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    vn = -vp
    ip = sign * vp / resistance
    level = vrec + drift * (time - time[-1])
    iload = level / rload
    columns = measure.COLUMNS["pce"]
    data = [time, vp, vn, ip, -ip, level, iload, np.full_like(time, store), np.full_like(time, target),
            np.full_like(time, settle_us)]
    return write_wave(tmp_path / "pce.dat", columns, data)


def read(path, kind):
    return measure.read_waveform(path, measure.COLUMNS[kind])


# pce

def test_pce_of_known_sine(tmp_path):
    figures = measure.pce(read(rf_wave(tmp_path), "pce"))
    power_in = 2 * MINUS_6_DBM_V**2 / (2 * 1000.0)
    power_out = 1.2**2 / 15e3
    assert figures["pce_pct"] == pytest.approx(100 * power_out / power_in, rel=1e-3)
    assert figures["pin_dbm"] == pytest.approx(10 * math.log10(power_in / 1e-3), abs=0.01)
    assert figures["vrec_v"] == pytest.approx(1.2, rel=1e-6)


def test_pce_catches_factor_of_two(tmp_path):
    base = measure.pce(read(rf_wave(tmp_path), "pce"))["pce_pct"]
    double = measure.pce(read(rf_wave(tmp_path, amplitude=MINUS_6_DBM_V * math.sqrt(2),
                                      target=-6 + 10 * math.log10(2)), "pce"))["pce_pct"]
    assert double == pytest.approx(base / 2, rel=1e-3)


@pytest.mark.parametrize("target, delivered", [(-15.0, -6.0), (-6.0, -15.0)])
def test_pce_judges_against_the_deck_target(tmp_path, target, delivered):
    print(f"pce: {delivered:g} dBm delivered against a {target:g} dBm target must be refused")
    amplitude = MINUS_6_DBM_V * 10**((delivered + 6) / 20)
    with pytest.raises(measure.MeasureError, match=f"off the {target:g} dBm"):
        measure.pce(read(rf_wave(tmp_path, amplitude=amplitude, target=target), "pce"))


def test_pce_at_minus_15_dbm(tmp_path):
    amplitude = MINUS_6_DBM_V * 10**(-9 / 20)
    figures = measure.pce(read(rf_wave(tmp_path, amplitude=amplitude, vrec=0.4, target=-15.0), "pce"))
    power_in = 2 * amplitude**2 / (2 * 1000.0)
    assert figures["pin_dbm"] == pytest.approx(-15.0, abs=0.01)
    assert figures["pce_pct"] == pytest.approx(100 * 0.4**2 / 15e3 / power_in, rel=1e-3)


def test_pce_refuses_a_moving_target(tmp_path):
    path = rf_wave(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[measure.COLUMNS["pce"].index("v(target)")] = "-1.500000000e+01"
    lines[-1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not one value"):
        measure.pce(read(path, "pce"))


def test_pce_needs_its_target_column(tmp_path):
    path = rf_wave(tmp_path)
    column = measure.COLUMNS["pce"].index("v(target)")
    lines = [" ".join(field for index, field in enumerate(line.split()) if index != column)
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="expected"):
        read(path, "pce")


@pytest.mark.parametrize("requested, target", [("-15", -6.0), ("-6", -15.0)])
def test_command_refuses_a_target_signoff_did_not_ask_for(tmp_path, monkeypatch, requested, target):
    amplitude = MINUS_6_DBM_V * 10**((target + 6) / 20)
    rf_wave(tmp_path, amplitude=amplitude, target=target)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PDBM", requested)
    assert measure.main(["pce", "pce.dat"]) == 1
    monkeypatch.setenv("SIGNOFF_PDBM", "minus six")
    assert measure.main(["pce", "pce.dat"]) == 1
    monkeypatch.setenv("SIGNOFF_PDBM", f"{target:g}")
    assert measure.main(["pce", "pce.dat"]) == 0


@pytest.mark.parametrize("offset_db", [-0.15, 0.15])
def test_pce_refuses_power_off_target(tmp_path, offset_db):
    amplitude = MINUS_6_DBM_V * 10**(offset_db / 20)
    with pytest.raises(measure.MeasureError, match="dBm was delivered"):
        measure.pce(read(rf_wave(tmp_path, amplitude=amplitude), "pce"))


@pytest.mark.parametrize("offset_db", [-0.08, 0.08])
def test_pce_accepts_power_near_target(tmp_path, offset_db):
    amplitude = MINUS_6_DBM_V * 10**(offset_db / 20)
    figures = measure.pce(read(rf_wave(tmp_path, amplitude=amplitude), "pce"))
    assert figures["pin_dbm"] == pytest.approx(-6 + offset_db, abs=0.005)


def test_pce_fails_on_reversed_current_sign(tmp_path):
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.pce(read(rf_wave(tmp_path, sign=-1.0), "pce"))


def test_pce_fails_before_settling(tmp_path):
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.pce(read(rf_wave(tmp_path, store=0.05 * 1.2 / 15e3), "pce"))


# A settling trial of 1.1 us, sampled coarsely to keep the file small.
SETTLING_CYCLES = 1007


@pytest.mark.parametrize("drift", [-1.5e3, 1.5e3])
def test_settling_trial_refuses_a_drift(tmp_path, drift):
    print(f"pce: VREC moving by {drift * 1e-3:+g} mV/us in a settling trial must be refused")
    path = rf_wave(tmp_path, cycles=SETTLING_CYCLES, points=20, settle_us=1.1, drift=drift)
    with pytest.raises(measure.MeasureError, match=re.escape(f"moved {drift * 1e-3:+.2f} mV over the last 1 us")):
        measure.pce(read(path, "pce"))


@pytest.mark.parametrize("drift", [-0.5e3, 0.5e3])
def test_settling_trial_accepts_a_small_drift(tmp_path, drift):
    path = rf_wave(tmp_path, cycles=SETTLING_CYCLES, points=20, settle_us=1.1, drift=drift)
    figures = measure.pce(read(path, "pce"))
    window = measure.AVERAGE_CYCLES * PERIOD
    assert figures["vrec_v"] == pytest.approx(1.2 - drift * window / 2, abs=1e-7)


def test_bench_trials_skip_the_drift_test(tmp_path):
    print("pce: without a settling trial, the 20-cycle storage test alone applies")
    assert measure.pce(read(rf_wave(tmp_path, drift=2e3), "pce"))["vrec_v"] == pytest.approx(1.2, abs=1e-4)


def test_settling_trial_too_short_to_judge_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="too short to tell"):
        measure.pce(read(rf_wave(tmp_path, cycles=900, points=20, settle_us=1.1), "pce"))


@pytest.mark.parametrize("settle_us", [-1.1, float("nan")])
def test_settling_trial_of_no_length_fails(tmp_path, settle_us):
    path = rf_wave(tmp_path, cycles=SETTLING_CYCLES, points=20, settle_us=settle_us)
    with pytest.raises(measure.MeasureError, match="not 0 or more|not finite"):
        measure.pce(read(path, "pce"))


def test_pce_needs_its_settle_column(tmp_path):
    path = rf_wave(tmp_path)
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="expected"):
        read(path, "pce")


def test_pce_needs_whole_cycles(tmp_path):
    with pytest.raises(measure.MeasureError, match="shorter than"):
        measure.pce(read(rf_wave(tmp_path, cycles=10), "pce"))


def test_partial_cycle_window_is_exact(tmp_path):
    time = np.linspace(0, 1.0, 100001)
    values = np.sin(2 * math.pi * 3 * time) + 0.5
    assert measure.window_mean(time, values, 0.0, 1.0) == pytest.approx(0.5, abs=1e-6)


# clamp

def clamp_wave(tmp_path, peaks, amplitude=0.8, cycles=600, slope=0.0):
    """VREC through the peaks over the first 40 cycles, then on at a steady slope in V/s."""
    time = np.linspace(0, cycles * PERIOD, cycles * 50 + 1)
    vp = amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    onset = 40 * PERIOD
    vrec = np.interp(time, np.linspace(0, onset, len(peaks)), peaks) + slope * np.maximum(time - onset, 0)
    columns = measure.COLUMNS["clamp"]
    return write_wave(tmp_path / "clamp.dat", columns, [time, vp, -vp, vp / 100.0, -vp / 100.0, vrec])


@pytest.mark.parametrize("peaks", [[0.0, 1.93, 1.80, 1.75], [0.0, 1.75, 1.80, 1.93]])
def test_clamp_takes_largest_in_either_order(tmp_path, peaks):
    assert measure.clamp(read(clamp_wave(tmp_path, peaks), "clamp"))["vrec_max_v"] == pytest.approx(1.93, abs=1e-3)


def test_clamp_refuses_below_zero_dbm(tmp_path):
    with pytest.raises(measure.MeasureError, match="below the 0 dBm"):
        measure.clamp(read(clamp_wave(tmp_path, [0.0, 1.8], amplitude=0.2), "clamp"))


# thresholds and edges

def triangle(tmp_path, rise=1.45, fall=1.30, swapped=False):
    time = np.linspace(0, 200e-6, 20001)
    vrec = 1.1 + 0.6 * (1 - np.abs(time / 100e-6 - 1))
    up = time < 100e-6
    good = np.where(up, vrec > rise, vrec > fall)
    if swapped:
        good = np.where(up, vrec > fall, vrec > rise)
    pgood = np.where(good, vrec, 0.0)
    return write_wave(tmp_path / "threshold.dat", measure.COLUMNS["threshold"], [time, vrec, pgood])


def test_threshold_of_known_triangle(tmp_path):
    figures = measure.threshold(read(triangle(tmp_path), "threshold"))
    assert figures["rise_v"] == pytest.approx(1.45, abs=2e-3)
    assert figures["fall_v"] == pytest.approx(1.30, abs=2e-3)
    assert figures["hyst_v"] == pytest.approx(0.15, abs=4e-3)


def test_threshold_keeps_edges_apart(tmp_path):
    figures = measure.threshold(read(triangle(tmp_path, swapped=True), "threshold"))
    assert figures["rise_v"] == pytest.approx(1.30, abs=2e-3)
    assert figures["hyst_v"] < 0


def test_threshold_needs_one_edge_each(tmp_path):
    path = triangle(tmp_path, rise=2.0, fall=2.0)
    with pytest.raises(measure.MeasureError, match="one rising and one falling"):
        measure.threshold(read(path, "threshold"))


def test_edges_counts_rises_only(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    vrec = np.full_like(time, 1.5)
    pgood = np.where((time > 2e-6) & (time < 4e-6) | (time > 6e-6), 1.5, 0.0)
    path = write_wave(tmp_path / "edges.dat", measure.COLUMNS["edges"], [time, vrec, pgood])
    assert measure.edges(read(path, "edges"))["pgood_edges"] == 2


def test_edges_ignore_noise_before_supply_rises(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    vrec = np.clip(time / 5e-6, 0, 1) * 1.5
    pgood = 0.02 * (1 + np.sin(2 * np.pi * time / 1e-7)) * (time < 1e-6)
    path = write_wave(tmp_path / "edges.dat", measure.COLUMNS["edges"], [time, vrec, pgood])
    assert measure.edges(read(path, "edges"))["pgood_edges"] == 0


# startup

def startup_wave(tmp_path, final=0.6, tau=1e-6, ramp=1e-6, refok_at=8e-6, clamp=1.5):
    time = np.linspace(0, 20e-6, 20001)
    source = 1.95 * np.clip(time / ramp, 0, 1)
    vrec = np.minimum(source, clamp)
    vref = final * (1 - np.exp(-np.clip(time - ramp, 0, None) / tau))
    refok = np.where(time > refok_at, vrec, 0.0)
    columns = [time, source, vrec, vref, refok]
    return write_wave(tmp_path / "startup.dat", measure.COLUMNS["startup"], columns)


def test_startup_settling_of_known_exponential(tmp_path):
    figures = measure.startup(read(startup_wave(tmp_path), "startup"))
    assert figures["settle_us"] == pytest.approx(math.log(100), abs=0.02)
    assert figures["vref_v"] == pytest.approx(0.6, rel=1e-6)


def test_startup_counts_from_ramp_end_when_vrec_is_clamped(tmp_path):
    figures = measure.startup(read(startup_wave(tmp_path, ramp=5e-6, clamp=1.2), "startup"))
    assert figures["settle_us"] == pytest.approx(math.log(100), abs=0.02)


def test_startup_refok_error_of_early_refok(tmp_path):
    early = measure.startup(read(startup_wave(tmp_path, refok_at=1e-6 + math.log(10) * 1e-6), "startup"))
    late = measure.startup(read(startup_wave(tmp_path, refok_at=8e-6), "startup"))
    assert early["refok_error_pct"] == pytest.approx(10, abs=0.1)
    assert late["refok_error_pct"] < 0.1


def test_startup_fails_in_zero_current_state(tmp_path):
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.startup(read(startup_wave(tmp_path, final=0.0), "startup"))


def test_startup_fails_without_refok(tmp_path):
    with pytest.raises(measure.MeasureError, match="REFOK never rose"):
        measure.startup(read(startup_wave(tmp_path, refok_at=1.0), "startup"))


# wake-up and brown-out

def wakeup_wave(tmp_path, vout_levels):
    time = np.linspace(0, 10e-6, 10001)
    vrec = np.clip(time / 4e-6, 0, 1) * 1.6
    pgood = np.where(time > 3.5e-6, vrec, 0.0)
    vout = np.where(time > 4.4e-6, np.interp(time, np.linspace(4.5e-6, 10e-6, len(vout_levels)), vout_levels), 0.0)
    return write_wave(tmp_path / "wakeup.dat", measure.COLUMNS["wakeup"], [time, vrec, vout, pgood])


@pytest.mark.parametrize("levels", [[1.2, 1.5, 1.6], [1.6, 1.5, 1.2]])
def test_wakeup_picks_least_and_greatest_in_either_order(tmp_path, levels):
    figures = measure.wakeup(read(wakeup_wave(tmp_path, levels), "wakeup"), onset=0.5e-6)
    assert figures["t_pgood_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["vout_v"] == pytest.approx([1.2, 1.6], abs=1e-3)
    assert figures["vrec_at_pgood_v"] == pytest.approx(1.4, abs=0.01)
    assert figures["pgood_edges"] == 1


def test_brownout_takes_vout_at_falling_edge(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    vrec = np.where(time < 2e-6, 1.6, 1.6 - 0.1e6 * (time - 2e-6))
    pgood = np.where(vrec > 1.3, vrec, 0.0)
    vout = vrec - 0.01
    path = write_wave(tmp_path / "brownout.dat", measure.COLUMNS["brownout"], [time, vrec, vout, pgood])
    figures = measure.brownout(read(path, "brownout"), stop=2e-6)
    assert figures["vout_at_fall_v"] == pytest.approx(1.29, abs=2e-3)
    assert figures["t_fall_us"] == pytest.approx(3.0, abs=0.01)


# bad files

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        read(tmp_path / "absent.dat", "pce")


def test_garbled_file_fails(tmp_path):
    path = rf_wave(tmp_path)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not numeric"):
        read(path, "pce")


def test_truncated_row_fails(tmp_path):
    path = rf_wave(tmp_path)
    path.write_text(path.read_text() + "1.0e-6 0.1\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        read(path, "pce")


def test_wrong_columns_fail(tmp_path):
    path = rf_wave(tmp_path)
    with pytest.raises(measure.MeasureError, match="expected"):
        read(path, "clamp")


def test_command_prints_figures_and_fails_cleanly(tmp_path, monkeypatch, capsys):
    rf_wave(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pce", "pce.dat"]) == 0
    assert "pce_pct = " in capsys.readouterr().out
    assert measure.main(["pce", "absent.dat"]) == 1
    assert capsys.readouterr().out == ""


# dip and power-good steps

def dip_wave(tmp_path, refok_back=60e-6, pgood_back=62e-6, refok_falls=True, vref_low=0.0):
    time = np.linspace(0, 100e-6, 20001)
    vrec = np.where((time > 21e-6) & (time < 52e-6), 0.45, 1.6)
    settled = 0.6 * (1 - np.exp(-np.clip(time - 52e-6, 0, None) / 1e-6))
    vref = np.where(time < 21e-6, 0.6, np.where(time < 52e-6, 0.03, settled))
    vref = np.where((time > 52e-6) & (time < pgood_back + 1e-6), vref - vref_low, vref)
    refok = np.where((time > 21e-6) & (time < refok_back) & refok_falls, 0.0, vrec)
    pgood = np.where((time > 3e-6) & ((time < 21e-6) | (time > pgood_back)), vrec, 0.0)
    return write_wave(tmp_path / "dip.dat", measure.COLUMNS["dip"], [time, vrec, vref, refok, pgood])


def test_dip_counts_fresh_start(tmp_path):
    figures = measure.dip(read(dip_wave(tmp_path), "dip"), start=20e-6)
    assert figures["pgood_edges"] == 1
    assert figures["refok_edges"] == 1
    assert figures["vref_error_pct"] < 0.01
    assert figures["vrec_at_pgood_v"] == pytest.approx(1.6, abs=1e-3)


def test_dip_vref_error_of_early_edge(tmp_path):
    figures = measure.dip(read(dip_wave(tmp_path, pgood_back=52e-6 + math.log(10) * 1e-6), "dip"), start=20e-6)
    assert figures["vref_error_pct"] == pytest.approx(10, abs=0.2)


def test_dip_sees_latched_refok(tmp_path):
    figures = measure.dip(read(dip_wave(tmp_path, refok_falls=False), "dip"), start=20e-6)
    assert figures["refok_edges"] == 0


def test_dip_fails_without_pgood_before(tmp_path):
    with pytest.raises(measure.MeasureError, match="not up before"):
        measure.dip(read(dip_wave(tmp_path), "dip"), start=2e-6)


def test_dip_fails_without_new_edge(tmp_path):
    with pytest.raises(measure.MeasureError, match="never rose again"):
        measure.dip(read(dip_wave(tmp_path, pgood_back=200e-6), "dip"), start=20e-6)


def pgstep_waves(tmp_path, vrise=1.46, below_edge=False, offset=0.03):
    time = np.linspace(0, 50e-6, 25001)
    ramp = np.interp(time, [0, 1e-6, 10e-6, 50e-6], [0, 1.15, 1.15, 1.75])
    ramp_pgood = np.where(ramp > vrise, ramp, 0.0)
    ramp_path = write_wave(tmp_path / "pgstep_ramp.dat", measure.COLUMNS["pgstep"], [time, ramp, ramp, ramp_pgood])
    levels = [0, 1.15, 1.15, vrise - offset, vrise - offset, 1.15, 1.15, vrise + offset, vrise + offset]
    source = np.interp(time, [0, 1e-6, 10e-6, 10.1e-6, 20e-6, 20.1e-6, 30e-6, 30.1e-6, 50e-6], levels)
    high = (time > 30.5e-6) | (below_edge & (time > 12e-6) & (time < 20e-6))
    pgood = np.where(high, source, 0.0)
    step_path = write_wave(tmp_path / "pgstep.dat", measure.COLUMNS["pgstep"], [time, source, source, pgood])
    return read(ramp_path, "pgstep"), read(step_path, "pgstep")


def test_pgstep_counts_edges_by_step(tmp_path):
    figures = measure.pgstep(*pgstep_waves(tmp_path))
    assert figures["vrise_v"] == pytest.approx(1.46, abs=1e-3)
    assert figures["edges_below"] == 0
    assert figures["edges_above"] == 1


def test_pgstep_sees_edge_below_vrise(tmp_path):
    figures = measure.pgstep(*pgstep_waves(tmp_path, below_edge=True))
    assert figures["edges_below"] == 1
    assert figures["edges_above"] == 1


def test_pgstep_refuses_steps_off_vrise(tmp_path):
    with pytest.raises(measure.MeasureError, match="not at"):
        measure.pgstep(*pgstep_waves(tmp_path, offset=0.06))


def test_pgstep_command_needs_ramp(tmp_path, monkeypatch):
    pgstep_waves(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pgstep", "pgstep.dat", "--ramp", "pgstep_ramp.dat"]) == 0
    assert measure.main(["pgstep", "pgstep.dat"]) == 1


def pgslow_wave(tmp_path, vrise=1.46, runt=False, early=False, late=False):
    time = np.linspace(0, 40e-6, 40001)
    start, end = 10e-6, 40e-6 - 1e-6
    vrec = np.interp(time, [0, 1e-6, 8e-6, start, end], [0, 1.15, 1.15, vrise - 0.04, vrise + 0.02])
    window = np.where((time >= start) & (time <= end), 1.0, 0.0)
    high = vrec > vrise
    if runt:
        high &= ~((vrec > vrise + 0.001) & (vrec < vrise + 0.002))
    if early:
        high |= (time > 9e-6) & (time < 9.5e-6)
    if late:
        high = np.zeros_like(high)
    pgood = np.where(high, vrec, 0.0)
    path = write_wave(tmp_path / "pgslow.dat", measure.COLUMNS["pgslow"], [time, vrec, vrec, pgood, window])
    return read(path, "pgslow")


def test_pgslow_counts_one_clean_edge(tmp_path):
    figures = measure.pgslow(pgslow_wave(tmp_path))
    assert figures["pgood_edges"] == 1
    assert figures["vrise_v"] == pytest.approx(1.46, abs=1e-3)


def test_pgslow_counts_both_edges_of_a_runt(tmp_path):
    assert measure.pgslow(pgslow_wave(tmp_path, runt=True))["pgood_edges"] == 3


def test_pgslow_refuses_an_edge_before_the_slow_climb(tmp_path):
    with pytest.raises(measure.MeasureError, match="before the slow climb"):
        measure.pgslow(pgslow_wave(tmp_path, early=True))


def test_pgslow_refuses_a_climb_without_a_rise(tmp_path):
    with pytest.raises(measure.MeasureError, match="did not rise"):
        measure.pgslow(pgslow_wave(tmp_path, late=True))


# clamp settling at the end of the run

def test_clamp_refuses_rising_vrec(tmp_path):
    wave = read(clamp_wave(tmp_path, [0.0, 1.75], slope=2e3), "clamp")
    with pytest.raises(measure.MeasureError, match="still rising at 2 mV/us"):
        measure.clamp(wave)


def test_clamp_accepts_slow_rise_and_any_fall(tmp_path):
    rising = measure.clamp(read(clamp_wave(tmp_path, [0.0, 1.75], slope=0.5e3), "clamp"))
    assert rising["vrec_max_v"] == pytest.approx(1.75 + 0.5e3 * 560 * PERIOD, abs=1e-4)
    falling = measure.clamp(read(clamp_wave(tmp_path, [0.0, 1.9], slope=-20e3), "clamp"))
    assert falling["vrec_max_v"] == pytest.approx(1.9, abs=1e-4)


def test_clamp_slope_of_known_ramp(tmp_path):
    wave = read(clamp_wave(tmp_path, [0.0, 1.75], slope=3e3), "clamp")
    start, stop = measure.last_cycles(wave["time"], FREQUENCY, 20)
    assert measure.settling_slope(wave["time"], wave["v(vrec)"], start, stop) == pytest.approx(3e3, rel=1e-3)


def test_clamp_refuses_run_too_short_to_judge(tmp_path):
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.clamp(read(clamp_wave(tmp_path, [0.0, 1.75], cycles=400), "clamp"))


# weak-field band

def burst_wave(tmp_path, bursts, vout_drop=0.0):
    """A feed level that climbs by 10 mV/us to 30 us, then falls; PGOOD is high in the given windows."""
    time = np.linspace(0, 40e-6, 40001)
    level = np.where(time < 30e-6, 1.5 + 0.01e6 * time, 1.8 - 0.05e6 * (time - 30e-6))
    vrec = np.full_like(time, 1.45)
    pgood = np.zeros_like(time)
    for start, stop in bursts:
        pgood[(time >= start) & (time < stop)] = 1.45
    vout = np.where(pgood > 0, vrec, 0.0) - vout_drop * (time > 35e-6)
    return write_wave(tmp_path / "weakfeed.dat", measure.COLUMNS["weakfeed"], [time, level, vrec, vout, pgood])


def test_weakfeed_band_of_known_bursts(tmp_path):
    path = burst_wave(tmp_path, [(5e-6, 8e-6), (12e-6, 15e-6), (20e-6, 36e-6)])
    figures = measure.weakfeed(read(path, "weakfeed"), stop=30e-6)
    assert figures["pgood_rises"] == 3
    assert figures["band_low_v"] == pytest.approx(1.55, abs=2e-3)
    assert figures["band_high_v"] == pytest.approx(1.65, abs=2e-3)
    assert figures["band_mv"] == pytest.approx(100, abs=2)


def test_weakfeed_without_bursts_has_no_band(tmp_path):
    path = burst_wave(tmp_path, [(20e-6, 36e-6)])
    figures = measure.weakfeed(read(path, "weakfeed"), stop=30e-6)
    assert figures["pgood_rises"] == 1
    assert figures["band_mv"] == 0
    assert "burst_us" not in figures


@pytest.mark.parametrize("bursts", [
    [(5e-6, 8e-6), (12e-6, 14e-6), (20e-6, 36e-6)],
    [(5e-6, 7e-6), (12e-6, 15e-6), (20e-6, 36e-6)],
])
def test_weakfeed_takes_shortest_burst_in_either_order(tmp_path, bursts):
    figures = measure.weakfeed(read(burst_wave(tmp_path, bursts), "weakfeed"), stop=30e-6)
    assert figures["burst_us"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("late", [False, True])
def test_weakfeed_takes_least_vout_in_either_order(tmp_path, late):
    time = np.linspace(0, 40e-6, 40001)
    level = np.where(time < 30e-6, 1.5 + 0.01e6 * time, 1.8 - 0.05e6 * (time - 30e-6))
    vrec = np.full_like(time, 1.45)
    pgood = np.where(((time >= 5e-6) & (time < 8e-6)) | ((time >= 20e-6) & (time < 36e-6)), 1.45, 0.0)
    low_fall = 36e-6 if late else 8e-6
    vout = np.where(np.abs(time - low_fall) < 0.5e-6, 1.05, 1.4)
    path = write_wave(tmp_path / "weakfeed.dat", measure.COLUMNS["weakfeed"], [time, level, vrec, vout, pgood])
    figures = measure.weakfeed(read(path, "weakfeed"), stop=30e-6)
    assert figures["vout_at_fall_min_v"] == pytest.approx(1.05, abs=1e-3)


def test_weakfeed_needs_a_last_fall(tmp_path):
    path = burst_wave(tmp_path, [(20e-6, 41e-6)])
    with pytest.raises(measure.MeasureError, match="did not fall"):
        measure.weakfeed(read(path, "weakfeed"), stop=30e-6)


def test_weakfeed_needs_a_rise(tmp_path):
    path = burst_wave(tmp_path, [])
    with pytest.raises(measure.MeasureError, match="never rose"):
        measure.weakfeed(read(path, "weakfeed"), stop=30e-6)
