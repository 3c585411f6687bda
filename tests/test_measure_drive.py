# Drive bench measurement

import math

import numpy as np
import pytest

from conftest import PERIOD, RF, sine, time_axis, write_folder

AMPLITUDE = 2.0  # differential peak, 20 mW into 100 ohm
POUT_DBM = 10 * math.log10(AMPLITUDE ** 2 / 200 / 1e-3)
IDD_A, IDD_D = 20e-3, 0.05e-3
PDC = 1.8 * (IDD_A + IDD_D)


def drive_columns(time, amplitude=AMPLITUDE, second=0.0, swap_sides=False, supply_sign=1.0):
    """A settled drive record; the differential amplitude may be an array over time."""
    half = 0.5 * np.asarray(amplitude) * np.sin(2 * math.pi * RF * time)
    half += 0.5 * second * np.sin(4 * math.pi * RF * time + 0.3)
    output_p, output_n = 0.9 + half, 0.9 - half

    # Each drain swings against its own gate, and the N side swings further.
    drain_p = 1.75 + sine(time, 1.10, math.pi)
    drain_n = 1.80 + sine(time, 1.25)
    if swap_sides:
        output_p, output_n, drain_p, drain_n = output_n, output_p, drain_n, drain_p
    ripple = 5e-3 * np.sin(2 * math.pi * RF * time) ** 2 - 2.5e-3
    return {
        "time": time,
        "v(rfout_p)": output_p,
        "v(rfout_n)": output_n,
        "i(vdda)": supply_sign * -(IDD_A + ripple),
        "i(vddd)": np.full_like(time, -IDD_D),
        "v(xdut.dp)": drain_p,
        "v(xdut.dn)": drain_n,
    }


def test_sine_gives_known_power_and_pae(tmp_path, measure):
    print("drive: 2 V differential sine, 20 mW into 100 ohm")
    time = time_axis(60e-9)
    folder = write_folder(tmp_path, drive_columns(time))
    outcome = measure("drive", "--dir", folder)
    assert outcome.code == 0
    found = outcome.figures
    assert found["pout_dbm"] == pytest.approx(POUT_DBM, abs=0.01)
    assert found["pae_pct"] == pytest.approx(100 * (20e-3 - 1e-3) / PDC, rel=1e-3)
    assert found["idd_ma"] == pytest.approx((IDD_A + IDD_D) * 1e3, rel=1e-3)
    assert found["hd2_dbc"] < -100


def test_factor_of_two_and_wrong_load_are_seen(tmp_path, measure):
    print("drive: half the amplitude reads 6 dB lower; a 50 ohm load would read 3 dB higher")
    time = time_axis(60e-9)
    folder = write_folder(tmp_path, drive_columns(time, amplitude=AMPLITUDE / 2))
    assert measure("drive", "--dir", folder).figures["pout_dbm"] == pytest.approx(POUT_DBM - 6.0206, abs=0.01)
    assert measure("drive", "--dir", folder, "--load", 50).figures["pout_dbm"] == \
        pytest.approx(POUT_DBM - 6.0206 + 3.0103, abs=0.01)


def test_second_harmonic(tmp_path, measure):
    print("drive: second harmonic 30 dB below the fundamental")
    time = time_axis(60e-9)
    folder = write_folder(tmp_path, drive_columns(time, second=AMPLITUDE * 10 ** (-30 / 20)))
    found = measure("drive", "--dir", folder).figures
    assert found["hd2_dbc"] == pytest.approx(-30.0, abs=0.02)
    assert found["pout_dbm"] == pytest.approx(POUT_DBM, abs=0.01)


def test_swapped_output_leads_keep_power(tmp_path, measure):
    print("drive: outputs named N,P give the same power")
    time = time_axis(60e-9)
    folder = write_folder(tmp_path, drive_columns(time))
    straight = measure("drive", "--dir", folder).figures["pout_dbm"]
    swapped = measure("drive", "--dir", folder, "--outputs", "rfout_n,rfout_p").figures["pout_dbm"]
    assert swapped == pytest.approx(straight, abs=1e-9)


def test_supply_sign_error_fails(tmp_path, measure):
    print("drive: a supply current of the wrong sign must fail")
    time = time_axis(60e-9)
    folder = write_folder(tmp_path, drive_columns(time, supply_sign=-1.0))
    outcome = measure("drive", "--dir", folder)
    assert outcome.code != 0
    assert "vdda absorbs" in outcome.err
    assert "pae_pct" not in outcome.figures


def test_missing_supply_voltage_fails(tmp_path, measure, monkeypatch):
    print("drive: no SIGNOFF_VDDD, no PAE")
    monkeypatch.delenv("SIGNOFF_VDDD")
    time = time_axis(60e-9)
    folder = write_folder(tmp_path, drive_columns(time))
    outcome = measure("drive", "--dir", folder)
    assert outcome.code != 0
    assert "SIGNOFF_VDDD" in outcome.err


def test_supply_voltage_from_saved_node(tmp_path, measure):
    print("drive: supply voltage read from a saved node")
    time = time_axis(60e-9)
    columns = drive_columns(time)
    columns["v(vdda_src)"] = np.full_like(time, 1.5)
    folder = write_folder(tmp_path, columns)
    outcome = measure("drive", "--dir", folder, "--supply", "vdda=v(vdda_src)", "--supply", "vddd=1.8")
    assert outcome.figures["pae_pct"] == pytest.approx(100 * 19e-3 / (1.5 * IDD_A + 1.8 * IDD_D), rel=1e-3)


@pytest.mark.parametrize("swap", [False, True], ids=["p_worse_dc", "n_worse_dc"])
def test_worst_drain_side_in_both_orders(tmp_path, measure, swap):
    print(f"drive: drain levels, sides swapped {swap}")
    time = time_axis(60e-9)
    folder = write_folder(tmp_path, drive_columns(time, swap_sides=swap))
    found = measure("drive", "--dir", folder).figures
    assert found["drain_dc_v"] == pytest.approx(1.75, abs=2e-3)
    assert found["drain_min_v"] == pytest.approx(1.80 - 1.25, abs=5e-3)


@pytest.mark.parametrize("swap", [False, True], ids=["m2_worst", "m1_worst"])
def test_worst_device_in_both_orders(tmp_path, measure, swap):
    print(f"drive: worst device, sides swapped {swap}")
    time = time_axis(60e-9)
    folder = write_folder(tmp_path, drive_columns(time, swap_sides=swap))
    outcome = measure("drive", "--dir", folder)
    assert outcome.figures["vstress_v"] == pytest.approx((1.80 + 1.25) - (0.9 - 1.0), abs=5e-3)
    assert outcome.figures["pout_dbm"] == pytest.approx(POUT_DBM, abs=0.01)
    worst = "xdut.xm1" if swap else "xdut.xm2"
    assert f"worst device {worst} " in outcome.out


@pytest.mark.parametrize("direction", [+1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("after, settled", [(40e-9, False), (200e-9, True)], ids=["40ns", "200ns"])
def test_slow_tail_is_rejected_until_settled(tmp_path, measure, direction, after, settled):
    print(f"drive: 1 dB step with a 25 ns tail, direction {direction:+d}, read {after * 1e9:.0f} ns after it")
    step = 20e-9
    time = time_axis(step + after)
    tail = np.where(time > step, 1 - np.exp(-(time - step) / 25e-9), 0.0)
    amplitude = AMPLITUDE * 10 ** (direction * tail / 20)
    folder = write_folder(tmp_path, drive_columns(time, amplitude=amplitude))
    outcome = measure("drive", "--dir", folder)
    if settled:
        assert outcome.code == 0
        assert outcome.figures["pout_dbm"] == pytest.approx(POUT_DBM + direction, abs=0.01)
    else:
        # The cycle-to-cycle test alone would pass this record: the drift test must reject it.
        assert outcome.code != 0
        assert "drift test" in outcome.err
        assert "pout_dbm" not in outcome.figures


def test_cycle_to_cycle_movement_is_rejected(tmp_path, measure):
    print("drive: power that alternates by 0.2 dB per cycle must fail")
    time = time_axis(60e-9)
    cycle = np.floor(time / PERIOD)
    amplitude = AMPLITUDE * 10 ** (0.1 * (-1) ** cycle / 20)
    folder = write_folder(tmp_path, drive_columns(time, amplitude=amplitude))
    outcome = measure("drive", "--dir", folder)
    assert outcome.code != 0
    assert "cycle-to-cycle test" in outcome.err


def test_short_record_fails(tmp_path, measure):
    print("drive: a record shorter than the settling test needs must fail")
    time = time_axis(25e-9)
    folder = write_folder(tmp_path, drive_columns(time))
    outcome = measure("drive", "--dir", folder)
    assert outcome.code != 0
    assert "too short" in outcome.err


def test_breakpoint_cluster_does_not_ring(tmp_path, measure):
    print("drive: 40 time points within 1e-19 s at a breakpoint, values off by up to 0.1 mV, as ngspice writes them")
    time = time_axis(60e-9)
    at = int(np.searchsorted(time, 57.3e-9))
    cluster = time[at] + 1e-21 * np.arange(1, 41)
    time = np.sort(np.concatenate((time, cluster)))
    columns = drive_columns(time)
    noise = 1e-4 * np.random.default_rng(5).uniform(-1, 1, len(cluster))
    inside = np.isin(time, cluster)
    columns["v(rfout_p)"][inside] += noise
    folder = write_folder(tmp_path, columns)
    outcome = measure("drive", "--dir", folder)
    assert outcome.code == 0
    assert outcome.figures["pout_dbm"] == pytest.approx(POUT_DBM, abs=0.01)


@pytest.mark.parametrize("ripple, accepted", [(1e-3, True), (1e-6, False)], ids=["decoupling", "sign_error"])
def test_small_absorption_only_under_charge_swing(tmp_path, measure, ripple, accepted):
    print(f"drive: VDDD absorbs 200 nA on a 3.5 GHz ripple of {ripple * 1e3:g} mA peak")
    time = time_axis(60e-9)
    columns = drive_columns(time)
    columns["i(vddd)"] = 200e-9 + ripple * np.sin(4 * math.pi * RF * time)
    folder = write_folder(tmp_path, columns)
    outcome = measure("drive", "--dir", folder)
    if accepted:
        assert outcome.code == 0
        assert outcome.figures["pae_pct"] == pytest.approx(100 * 19e-3 / (1.8 * (IDD_A - 200e-9)), rel=1e-3)
    else:
        assert outcome.code != 0
        assert "vddd absorbs" in outcome.err
