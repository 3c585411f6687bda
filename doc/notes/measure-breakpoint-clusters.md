# Measurement: spline ringing at breakpoints

## Cause

ngspice cuts its time step at every source breakpoint. At each 52 MHz clock edge of the burst bench it writes a stack of time points less than 1e-20 s apart, whose values differ by solver noise of about 10 uV. A cubic spline through such a stack takes slopes of about 1e15 V/s there and rings over the next RF cycles.

## What was seen

The first burst run at tt (`signoff sim signoff/burst_driver.toml burst --corner tt`) read single cycles 1.6 to 6.3 dB above the settled output power at several clock edges. The stored points of the output show no such step. Because those cycles lay outside the 1 dB band, `wake_ns` was placed at 432 ns, and the burst current then found no whole clock cycle to average over, so the run failed.

## Fix

`measure/raw.py` drops a time point that lies less than 10 fs before the next one, keeping the later point. Over the same record the per-cycle power spreads by 0.03 dB from 300 ns on, and an Akima interpolant, which is local, gives the same figures. `tests/test_measure_drive.py::test_breakpoint_cluster_does_not_ring` rebuilds the case with 40 points 1e-21 s apart and fails (a 73 dB cycle-to-cycle step) without the fix.
