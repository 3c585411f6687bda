# Measurement of bursts requested again after an earlier one ended

import math

import numpy as np
import pytest

from conftest import PERIOD, RF, time_axis, write_folder

AMPLITUDE = 1.6
DELAY = 40e-9
PULSES = [(100e-9, 400e-9), (430e-9, 730e-9), (760e-9, 1160e-9)]

CELLS = """\
* The cells of the request test bench
.subckt pa_core VSS GP DP
XM1 DP GP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
.ends
.subckt driver VDDA VSS EN OUTP OUTN
XPA VSS OUTP DP pa_core
.ends
"""

DECK = """\
* request test bench
.include cells.spice
Xdut vdda 0 burst_en rfout_p rfout_n driver
.end
"""


def edge(time, at, width=100e-12):
    return np.clip((time - at) / width, 0.0, 1.0)


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 200 / 1e-3)


def expected_wake(tau, delay=DELAY):
    return delay + tau * math.log(1 / (1 - 10 ** (-1 / 20)))


def request_columns(taus, amplitudes=None, pulses=PULSES, hold=None, end_high=False):
    """Each burst's envelope rises DELAY after its request with its own time constant and stops 10 ns after
    its enable falls. With hold, each burst's output runs on until hold after the next request, and the
    next burst starts hold plus DELAY after its request."""
    amplitudes = amplitudes or [AMPLITUDE] * len(pulses)
    stop = pulses[-1][1] + 20e-9
    time = time_axis(stop, per_cycle=24)
    enable = np.zeros_like(time)
    for rise, fall in pulses:
        enable += 1.8 * (edge(time, rise) - edge(time, fall))
    if end_high:
        enable += 1.8 * edge(time, stop - 5e-9)
    envelope = np.zeros_like(time)
    for index, ((rise, fall), tau, amplitude) in enumerate(zip(pulses, taus, amplitudes)):
        start = rise + DELAY + (hold if hold is not None and index else 0.0)
        end = fall + 10e-9
        if hold is not None and index + 1 < len(pulses):
            end = pulses[index + 1][0] + hold
        rising = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
        stopping = np.where(time > end, np.exp(-(time - end) / 2e-9), 1.0)
        envelope += amplitude * rising * stopping
    half = 0.5 * envelope * np.sin(2 * math.pi * RF * time)
    return {
        "time": time,
        "v(burst_en)": enable,
        "v(rfout_p)": 0.9 + half,
        "v(rfout_n)": 0.9 - half,
        "v(xdut.dp)": np.full_like(time, 1.7),
    }


@pytest.mark.parametrize("taus", [(15e-9, 10e-9, 30e-9), (15e-9, 30e-9, 10e-9)], ids=["second_slow", "first_slow"])
def test_longest_wake_in_both_orders(tmp_path, measure, taus):
    print(f"requests: envelope time constants {[round(tau * 1e9) for tau in taus]} ns")
    folder = write_folder(tmp_path, request_columns(taus), deck=DECK, cells=CELLS)
    outcome = measure("requests", "--dir", folder)
    assert outcome.code == 0
    found = outcome.figures
    band = PERIOD * 1e9  # a cycle is judged by its mean amplitude, so the start may lie a cycle early
    assert "first_wake_ns" not in found
    assert found["wake_1_ns"] == pytest.approx(expected_wake(taus[1]) * 1e9, abs=band)
    assert found["wake_2_ns"] == pytest.approx(expected_wake(taus[2]) * 1e9, abs=band)
    assert found["wake_ns"] == pytest.approx(expected_wake(30e-9) * 1e9, abs=band)
    assert found["pout_dbm"] == pytest.approx(dbm(AMPLITUDE), abs=0.01)
    assert found["vstress_v"] == pytest.approx(1.7)


def test_final_power_is_the_last_burst(tmp_path, measure):
    print("requests: a first request whose burst settles 0.5 dB under the last is timed against the last")
    low = AMPLITUDE * 10 ** (-0.5 / 20)
    columns = request_columns((15e-9, 10e-9, 10e-9), amplitudes=[AMPLITUDE, low, AMPLITUDE])
    found = measure("requests", "--dir", write_folder(tmp_path, columns, deck=DECK, cells=CELLS)).figures
    # the envelope reaches 1 dB under the last burst's power at 10^(-0.5/20) of its own end level
    expected = DELAY + 10e-9 * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert found["wake_1_ns"] == pytest.approx(expected * 1e9, abs=PERIOD * 1e9)
    assert found["pout_dbm"] == pytest.approx(dbm(AMPLITUDE), abs=0.01)


def test_request_that_never_wakes_fails(tmp_path, measure):
    print("requests: a first request whose burst stays 3 dB under the last must fail")
    low = AMPLITUDE * 10 ** (-3 / 20)
    columns = request_columns((15e-9, 10e-9, 10e-9), amplitudes=[AMPLITUDE, low, AMPLITUDE])
    outcome = measure("requests", "--dir", write_folder(tmp_path, columns, deck=DECK, cells=CELLS))
    assert outcome.code != 0
    assert "never woke" in outcome.err
    assert not outcome.figures


def test_unsettled_last_burst_fails(tmp_path, measure):
    print("requests: a last burst still rising at its read window must fail")
    columns = request_columns((15e-9, 10e-9, 150e-9))
    outcome = measure("requests", "--dir", write_folder(tmp_path, columns, deck=DECK, cells=CELLS))
    assert outcome.code != 0
    assert "unsettled record" in outcome.err


def test_wake_counts_from_the_rise_through_a_dip(tmp_path, measure):
    print("requests: output left running 20 ns past each request, then gone, then back 40 ns later")
    columns = request_columns((15e-9, 10e-9, 10e-9), hold=20e-9)
    found = measure("requests", "--dir", write_folder(tmp_path, columns, deck=DECK, cells=CELLS)).figures
    expected = expected_wake(10e-9, delay=20e-9 + DELAY) * 1e9
    assert found["wake_1_ns"] == pytest.approx(expected, abs=PERIOD * 1e9)
    assert found["wake_ns"] == pytest.approx(expected, abs=PERIOD * 1e9)


def inverted(columns):
    columns["v(burst_en)"] = 1.8 - columns["v(burst_en)"]
    return columns


def without_negative_output(columns):
    del columns["v(rfout_n)"]
    return columns


@pytest.mark.parametrize("columns, message", [
    (lambda: request_columns((15e-9,), pulses=PULSES[:1]), "must rise and fall again at least twice"),
    (lambda: request_columns((15e-9, 15e-9, 15e-9), end_high=True), "end low"),
    (lambda: inverted(request_columns((15e-9, 15e-9, 15e-9))), "must rise and fall again"),
    (lambda: without_negative_output(request_columns((15e-9, 15e-9, 15e-9))), "rfout_n"),
], ids=["single_burst", "enable_left_high", "inverted_enable", "missing_output"])
def test_unusable_record_fails(tmp_path, measure, columns, message):
    print(f"requests: an unusable record must fail with '{message}'")
    outcome = measure("requests", "--dir", write_folder(tmp_path, columns(), deck=DECK, cells=CELLS))
    assert outcome.code != 0
    assert message in outcome.err
    assert not outcome.figures
