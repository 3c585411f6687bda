# Quiet and loop-step bench measurements

import math

import numpy as np
import pytest

from conftest import PERIOD, RF, time_axis, write_folder

MILLIWATT = 1e-3


def quiet_columns(differential, common, stop=150e-9):
    """Differential tones at 1.75 and 0.9 GHz and a common-mode tone at 3.1 GHz, all whole in 40 ns."""
    time = time_axis(stop)
    tones = differential * (np.sin(2 * math.pi * RF * time) + np.sin(2 * math.pi * 0.9e9 * time + 1.0))
    shared = common * np.sin(2 * math.pi * 3.1e9 * time)
    return {"time": time, "v(rfout_p)": 0.9 + 0.5 * tones + shared, "v(rfout_n)": 0.9 - 0.5 * tones + shared}


@pytest.mark.parametrize("differential, common, expected", [
    (2e-3, 1e-3, 10 * math.log10(2 * (2e-3) ** 2 / 2 / 100 / MILLIWATT)),
    (1e-3, 3e-3, 10 * math.log10((3e-3) ** 2 / 2 / 25 / MILLIWATT)),
], ids=["differential_larger", "common_larger"])
def test_quiet_takes_the_larger_mode(tmp_path, measure, differential, common, expected):
    print(f"quiet: {differential * 1e3:g} mV differential tones, {common * 1e3:g} mV common mode")
    folder = write_folder(tmp_path, quiet_columns(differential, common))
    outcome = measure("quiet", "--dir", folder, "--window-ns", 40)
    assert outcome.code == 0
    assert outcome.figures["pout_dbm"] == pytest.approx(expected, abs=0.02)


def test_quiet_record_shorter_than_window_fails(tmp_path, measure):
    print("quiet: a 30 ns record can't give a 50 ns window")
    folder = write_folder(tmp_path, quiet_columns(1e-3, 1e-3, stop=30e-9))
    outcome = measure("quiet", "--dir", folder)
    assert outcome.code != 0
    assert "shorter than the 50 ns window" in outcome.err


def test_quiet_constant_outputs_fail(tmp_path, measure):
    print("quiet: exactly constant outputs are no simulation")
    folder = write_folder(tmp_path, quiet_columns(0.0, 0.0))
    outcome = measure("quiet", "--dir", folder)
    assert outcome.code != 0
    assert "outputs are constant" in outcome.err


def release_columns(before, after, enable_at=40e-9):
    """Quiet outputs with a drive enable rising at enable_at and a release node at one level before it, another after."""
    columns = quiet_columns(1e-3, 1e-3)
    time = columns["time"]
    columns["v(en_drv_l)"] = np.where(time < enable_at, 0.0, 1.4)
    columns["v(xdut.xbias.rel)"] = np.where(time < enable_at - 2e-9, before, after)
    return columns


@pytest.mark.parametrize("before, after, expected", [(1.2, 0.05, 0.05), (0.0, 0.9, 0.9)],
                         ids=["high_before_enable", "released_after_enable"])
def test_quiet_release_read_from_the_enable(tmp_path, measure, before, after, expected):
    print(f"quiet: release node at {before} V before the enable and {after} V after it")
    folder = write_folder(tmp_path, release_columns(before, after))
    outcome = measure("quiet", "--dir", folder, "--release", "xdut.xbias.rel", "--enable", "en_drv_l")
    assert outcome.code == 0
    assert outcome.figures["release_v"] == pytest.approx(expected, abs=1e-6)


def test_quiet_release_without_enable_or_node_fails(tmp_path, measure):
    print("quiet: a release figure needs the enable and a saved release node")
    folder = write_folder(tmp_path, release_columns(0.0, 0.0))
    assert measure("quiet", "--dir", folder, "--release", "xdut.xbias.rel").code != 0
    assert measure("quiet", "--dir", folder, "--release", "xdut.xbias.nothing", "--enable", "en_drv_l").code != 0
    columns = release_columns(0.0, 0.0)
    columns["v(en_drv_l)"] = np.zeros_like(columns["time"])
    flat = write_folder(tmp_path / "flat", columns)
    assert measure("quiet", "--dir", flat, "--release", "xdut.xbias.rel", "--enable", "en_drv_l").code != 0


STEP = 60e-9
FINAL = 1.1


def ringing_envelope(time, depth, tau, ring_period, offset=0.02, delay=0.0):
    """Drain envelope: offset below FINAL before the step, then after a delay a damped ring about FINAL."""
    after = time - STEP - delay
    ring = depth * np.exp(-after / tau) * np.cos(2 * math.pi * after / ring_period)
    return np.where(after > 0, FINAL + ring, FINAL - offset)


def loop_columns(stop=400e-9, swap=False, source_step=1.0, offset=0.02, delay=0.0):
    time = time_axis(stop, per_cycle=32)
    carrier = np.sin(2 * math.pi * RF * time)
    drain_p = 1.8 + ringing_envelope(time, 0.10, 40e-9, 80e-9, offset, delay) * carrier
    drain_n = 1.8 - ringing_envelope(time, 0.08, 30e-9, 80e-9, offset, delay) * carrier
    if swap:
        drain_p, drain_n = drain_n, drain_p
    source = 0.3 * np.where(time > STEP, 10 ** (source_step / 20), 1.0) * carrier
    return {"time": time, "v(xdut.dp)": drain_p, "v(xdut.dn)": drain_n, "v(rfin_src)": source}


def expected(depth, tau, ring_period):
    """Ringing in percent and settling time of the continuous envelope."""
    after = np.linspace(0, 400e-9, 400001)
    ring = depth * np.exp(-after / tau) * np.cos(2 * math.pi * after / ring_period)
    first_trough = after < ring_period
    ringing = 100 * -np.min(ring[first_trough]) / depth
    outside = np.flatnonzero(np.abs(20 * np.log10((1.8 + FINAL + ring) / (1.8 + FINAL))) > 0.1)
    return ringing, after[outside[-1]]


@pytest.mark.parametrize("swap", [False, True], ids=["p_worse", "n_worse"])
def test_loopstep_ringing_and_settling(tmp_path, measure, swap):
    print(f"loopstep: damped ring on both drains, sides swapped {swap}")
    folder = write_folder(tmp_path, loop_columns(swap=swap))
    outcome = measure("loopstep", "--dir", folder, "--step-ns", STEP * 1e9)
    assert outcome.code == 0
    found = outcome.figures

    # The P-side numbers are the worse ones, whichever node carries them.
    ringing, settle = expected(0.10, 40e-9, 80e-9)
    assert found["ringing_pct"] == pytest.approx(ringing, abs=0.5)
    assert found["settle_ns"] == pytest.approx(settle * 1e9, abs=1.5 * PERIOD * 1e9)


def test_loopstep_old_level_is_not_the_first_excursion(tmp_path, measure):
    print("loopstep: the envelope lags the step by 2 cycles from 120 mV below final, then rings about final")
    folder = write_folder(tmp_path, loop_columns(offset=0.12, delay=2 * PERIOD))
    outcome = measure("loopstep", "--dir", folder, "--step-ns", STEP * 1e9)
    assert outcome.code == 0

    # The ring's own first trough sets the figure, not the 120 mV that the envelope started from.
    ringing, settle = expected(0.10, 40e-9, 80e-9)
    assert outcome.figures["ringing_pct"] == pytest.approx(ringing, abs=0.5)
    assert outcome.figures["settle_ns"] == pytest.approx((settle + 2 * PERIOD) * 1e9, abs=1.5 * PERIOD * 1e9)


def test_loopstep_finds_step_from_source(tmp_path, measure):
    print("loopstep: step time read from the saved source node")
    folder = write_folder(tmp_path, loop_columns())
    given = measure("loopstep", "--dir", folder, "--step-ns", STEP * 1e9).figures
    outcome = measure("loopstep", "--dir", folder, "--step-node", "rfin_src")
    assert outcome.code == 0
    assert "drive steps by +1.000 dB at 60.0" in outcome.out
    assert outcome.figures["settle_ns"] == pytest.approx(given["settle_ns"], abs=0.1)
    assert outcome.figures["ringing_pct"] == pytest.approx(given["ringing_pct"], abs=1e-9)


def test_loopstep_wrong_step_size_fails(tmp_path, measure):
    print("loopstep: a 3 dB source step is not the bench's step")
    folder = write_folder(tmp_path, loop_columns(source_step=3.0))
    outcome = measure("loopstep", "--dir", folder, "--step-node", "rfin_src")
    assert outcome.code != 0
    assert "not a 1 dB step" in outcome.err


def test_loopstep_without_step_time_fails(tmp_path, measure):
    print("loopstep: no step time, no figures")
    folder = write_folder(tmp_path, loop_columns())
    outcome = measure("loopstep", "--dir", folder)
    assert outcome.code != 0
    assert "--step-ns or --step-node" in outcome.err


def test_loopstep_record_ending_before_settling_fails(tmp_path, measure):
    print("loopstep: a record that ends 60 ns after the step, too soon to show the ring has died")
    folder = write_folder(tmp_path, loop_columns(stop=STEP + 60e-9))
    outcome = measure("loopstep", "--dir", folder, "--step-ns", STEP * 1e9)
    assert outcome.code != 0
    assert "unsettled record, drift test: envelope of xdut.dp" in outcome.err


def test_loopstep_ring_in_step_with_the_drift_test_fails(tmp_path, measure):
    print("loopstep: a slow ring whose period equals the drift-test spacing is caught by the 0.1 dB band")
    columns = loop_columns(stop=STEP + 200e-9)
    time = columns["time"]
    after = time - STEP
    ring = 0.08 * np.cos(2 * math.pi * after / (44 * PERIOD)) * np.exp(-after / 300e-9)
    envelope = np.where(after > 0, FINAL + ring, FINAL - 0.02)
    carrier = np.sin(2 * math.pi * RF * time)
    columns["v(xdut.dp)"] = 1.8 + envelope * carrier
    columns["v(xdut.dn)"] = 1.8 - envelope * carrier
    folder = write_folder(tmp_path, columns)
    outcome = measure("loopstep", "--dir", folder, "--step-ns", STEP * 1e9)
    assert outcome.code != 0
    assert "record ends before the envelope of xdut.dp settles" in outcome.err


def test_loopstep_without_crossing_gives_no_ringing(tmp_path, measure):
    print("loopstep: an envelope that decays without crossing final rings 0 %")
    columns = loop_columns()
    time = columns["time"]
    carrier = np.sin(2 * math.pi * RF * time)
    envelope = np.where(time > STEP, FINAL + 0.1 * np.exp(-(time - STEP) / 20e-9), FINAL - 0.02)
    columns["v(xdut.dp)"] = 1.8 + envelope * carrier
    columns["v(xdut.dn)"] = 1.8 - envelope * carrier
    folder = write_folder(tmp_path, columns)
    outcome = measure("loopstep", "--dir", folder, "--step-ns", STEP * 1e9)
    assert outcome.code == 0
    assert outcome.figures["ringing_pct"] == 0
