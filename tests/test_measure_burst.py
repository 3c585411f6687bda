# Burst bench measurement

import math

import numpy as np
import pytest

from conftest import CLOCK, PERIOD, RF, time_axis, write_folder

AMPLITUDE = 1.6
POUT_DBM = 10 * math.log10(AMPLITUDE ** 2 / 200 / 1e-3)
RISE, FALL = 100e-9, 450e-9
DELAY = 40e-9
SLEEP_A, SLEEP_D = 3e-6, 3.5e-6
BURST_A, BURST_D = 25e-3, 40e-6

CELLS = """\
* The cells of the burst test bench
.subckt pa_core VSS GP DP
XM1 DP GP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=1 as=1 pd=4 ps=4
.ends
.subckt burst_sequencer EN VDDD VSS OUT
XM1 OUT EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=1 as=1 pd=4 ps=4
.ends
.subckt driver VDDA VDDD VSS EN OUTP OUTN
XPA VSS OUTP DP pa_core
XSEQ EN VDDD VSS READY burst_sequencer
.ends
"""

DECK = """\
* burst test bench
.include cells.spice
Xdut vdda vddd 0 burst_en rfout_p rfout_n driver
.end
"""


def edge(time, at, width=100e-12):
    return np.clip((time - at) / width, 0.0, 1.0)


def burst_columns(tau=15e-9, sleep_after=300e-9 + 4.5 / CLOCK, invert=False, sleep_sign=1.0,
                  pa_peak=2.2, sequencer_peak=1.9, sleep_slope=0.0):
    time = time_axis(FALL + sleep_after, per_cycle=24)
    enable = 1.8 * (edge(time, RISE) - edge(time, FALL))
    if invert:
        enable = 1.8 - enable

    # Output rises with a known envelope and stops 30 ns after the enable falls.
    start = RISE + DELAY
    envelope = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    envelope *= np.where(time > FALL + 30e-9, np.exp(-(time - FALL - 30e-9) / 2e-9), 1.0)
    half = 0.5 * AMPLITUDE * envelope * np.sin(2 * math.pi * RF * time)

    # Burst current while the output runs, a 1 mA tail for 250 ns, then sleep current with clock ripple.
    clock = np.sin(2 * math.pi * CLOCK * time + 0.4)
    running = (time > start) & (time < FALL + 30e-9)
    tail = (time >= FALL + 30e-9) & (time < FALL + 250e-9)
    supply_a = np.where(running, BURST_A + 5e-3 * np.sin(2 * math.pi * RF * time), np.where(tail, 1e-3, SLEEP_A))
    supply_d = np.where(running, BURST_D + 20e-6 * clock, 1.5e-6 + 2e-6 * (1 + clock))
    supply_d = np.where(time > FALL + 250e-9, sleep_sign * supply_d, supply_d)

    # Sleep current drifting at a constant slope, centred on the middle of the last four clock cycles.
    middle = FALL + sleep_after - 2 / CLOCK
    supply_d += np.where(time > FALL + 300e-9, sleep_slope * (time - middle), 0.0)
    return {
        "time": time,
        "v(burst_en)": enable,
        "v(rfout_p)": 0.9 + half,
        "v(rfout_n)": 0.9 - half,
        "i(vdda)": -supply_a,
        "i(vddd)": -supply_d,
        "v(xdut.dp)": np.full_like(time, pa_peak),
        "v(xdut.ready)": np.full_like(time, sequencer_peak),
    }


def expected_wake(tau):
    return DELAY + tau * math.log(1 / (1 - 10 ** (-1 / 20))) - 0.05e-9


@pytest.mark.parametrize("tau", [10e-9, 20e-9], ids=["tau10ns", "tau20ns"])
def test_known_burst(tmp_path, measure, tau):
    print(f"burst: envelope time constant {tau * 1e9:.0f} ns after a {DELAY * 1e9:.0f} ns delay")
    folder = write_folder(tmp_path, burst_columns(tau=tau), deck=DECK, cells=CELLS)
    outcome = measure("burst", "--dir", folder)
    assert outcome.code == 0
    found = outcome.figures
    assert found["pout_dbm"] == pytest.approx(POUT_DBM, abs=0.01)

    # A cycle is judged by its mean amplitude, so the start can fall half a cycle either side.
    assert found["wake_ns"] == pytest.approx(expected_wake(tau) * 1e9, abs=0.55 * PERIOD * 1e9)
    assert found["idd_ma"] == pytest.approx((BURST_A + BURST_D) * 1e3, rel=1e-4)
    assert found["sleep_ua"] == pytest.approx((SLEEP_A + SLEEP_D) * 1e6, abs=0.005)
    assert found["sleep_halves_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("pa_peak, sequencer_peak", [(2.2, 1.9), (1.9, 2.2)], ids=["pa_worst", "sequencer_worst"])
def test_stress_per_block_in_both_orders(tmp_path, measure, pa_peak, sequencer_peak):
    print(f"burst: pa_core drain {pa_peak} V, sequencer output {sequencer_peak} V")
    folder = write_folder(tmp_path, burst_columns(pa_peak=pa_peak, sequencer_peak=sequencer_peak),
                          deck=DECK, cells=CELLS)
    found = measure("burst", "--dir", folder).figures
    assert found["vstress_pa_core_v"] == pytest.approx(pa_peak)
    assert found["vstress_burst_sequencer_v"] == pytest.approx(sequencer_peak)
    assert found["vstress_v"] == pytest.approx(max(pa_peak, sequencer_peak))


def test_swapped_enable_edge_fails(tmp_path, measure):
    print("burst: an enable that falls first must fail")
    folder = write_folder(tmp_path, burst_columns(invert=True), deck=DECK, cells=CELLS)
    outcome = measure("burst", "--dir", folder)
    assert outcome.code != 0
    assert "must rise once and then fall once" in outcome.err
    assert not outcome.figures


@pytest.mark.parametrize("cycles", [0.5, 3.5], ids=["half_cycle", "three_cycles"])
def test_sleep_window_too_short_fails(tmp_path, measure, cycles):
    print(f"burst: a record that ends {cycles} clock cycles into the sleep window must fail")
    folder = write_folder(tmp_path, burst_columns(sleep_after=300e-9 + cycles / CLOCK), deck=DECK, cells=CELLS)
    outcome = measure("burst", "--dir", folder)
    assert outcome.code != 0
    assert "sleep current" in outcome.err and "fewer than 4 whole clock cycles" in outcome.err
    assert "sleep_ua" not in outcome.figures


def test_odd_sleep_window_fails(tmp_path, measure):
    print("burst: a sleep window of three cycles has no two halves of whole cycles and must fail")
    folder = write_folder(tmp_path, burst_columns(), deck=DECK, cells=CELLS)
    outcome = measure("burst", "--dir", folder, "--sleep-cycles", 3)
    assert outcome.code != 0
    assert "no two halves of whole cycles" in outcome.err


def sleep_slope(step):
    """Slope that makes the second half of a four-cycle window differ by step from the first."""
    return step * (SLEEP_A + SLEEP_D) / (2 / CLOCK)


def test_settled_sleep_reads_the_window_mean(tmp_path, measure):
    print("burst: a sleep current drifting 2% between the halves of a four-cycle window passes")
    columns = burst_columns(sleep_slope=sleep_slope(0.02))
    found = measure("burst", "--dir", write_folder(tmp_path, columns, deck=DECK, cells=CELLS)).figures
    assert found["sleep_ua"] == pytest.approx((SLEEP_A + SLEEP_D) * 1e6, abs=0.005)
    assert found["sleep_halves_pct"] == pytest.approx(2.0, abs=0.05)
    assert found["sleep_drift_pct"] == pytest.approx(2.0, abs=0.05)


def test_sleep_window_is_the_end_of_the_record(tmp_path, measure):
    print("burst: a 20 uA excess decaying over 10 ns after the wait stays out of the last four cycles")
    columns = burst_columns(sleep_after=300e-9 + 10.5 / CLOCK)
    time = columns["time"]
    decay = np.where(time > FALL + 300e-9, 20e-6 * np.exp(-(time - FALL - 300e-9) / 10e-9), 0.0)
    columns["i(vddd)"] = columns["i(vddd)"] - decay
    found = measure("burst", "--dir", write_folder(tmp_path, columns, deck=DECK, cells=CELLS)).figures
    assert found["sleep_ua"] == pytest.approx((SLEEP_A + SLEEP_D) * 1e6, abs=0.005)
    assert found["sleep_halves_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("step", [0.08, -0.08], ids=["rising", "falling"])
def test_unsettled_sleep_prints_no_sleep_current(tmp_path, measure, step):
    print(f"burst: halves of the sleep window {step:+.0%} apart must give no sleep current and their drift")
    columns = burst_columns(sleep_slope=sleep_slope(step))
    outcome = measure("burst", "--dir", write_folder(tmp_path, columns, deck=DECK, cells=CELLS))
    assert outcome.code == 0
    assert "unsettled sleep current" in outcome.out and f"{step:+.2%}" in outcome.out
    assert "sleep_ua" not in outcome.figures
    assert outcome.figures["sleep_halves_pct"] == pytest.approx(step * 100, abs=0.05)
    assert outcome.figures["sleep_drift_pct"] == pytest.approx(abs(step) * 100, abs=0.05)


def test_sleep_current_sign_error_fails(tmp_path, measure):
    print("burst: a sleep current of the wrong sign must fail")
    folder = write_folder(tmp_path, burst_columns(sleep_sign=-1.0), deck=DECK, cells=CELLS)
    outcome = measure("burst", "--dir", folder)
    assert outcome.code != 0
    assert "vddd absorbs" in outcome.err


def test_unsettled_burst_fails(tmp_path, measure):
    print("burst: an envelope still rising at the read window must fail")
    folder = write_folder(tmp_path, burst_columns(tau=80e-9), deck=DECK, cells=CELLS)
    outcome = measure("burst", "--dir", folder)
    assert outcome.code != 0
    assert "unsettled record" in outcome.err


def test_no_sleep_reads_no_sleep_current(tmp_path, measure):
    print("burst: --no-sleep reads the burst of a record that ends 10 ns into the sleep window")
    folder = write_folder(tmp_path, burst_columns(sleep_after=310e-9), deck=DECK, cells=CELLS)
    outcome = measure("burst", "--dir", folder, "--no-sleep")
    assert outcome.code == 0
    assert outcome.figures["pout_dbm"] == pytest.approx(POUT_DBM, abs=0.01)
    assert "sleep_ua" not in outcome.figures and "sleep_halves_pct" not in outcome.figures
