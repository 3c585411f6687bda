# Model sweeps over drive and supply

import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import MeasureError

from .bench import (ROOT, BenchError, Setting, chain_deck, characterise, read_chain, run_model, say, simulate,
                    source_amplitude, with_supply)
from .fit import FitError

DRIVES_DBM = np.arange(-10, 6 + 1e-9, 1.0)
SUPPLIES_V = np.arange(1.5, 2.1 + 1e-9, 0.05)
CHECKED_DRIVES_DBM = (-10.0, -2.0, 6.0)
CHECKED_SUPPLIES_V = (1.5, 1.8, 2.1)
AGREEMENT_DB = 1.0


def transistor_run(setting, pin_dbm, supply, name):
    simulate(setting, name, with_supply(chain_deck(setting, pin_dbm, name), supply))
    return read_chain(setting, name, supply, pin_dbm)


def main():
    started = time.monotonic()
    try:
        setting = Setting()
        say(f"sweeps at corner {setting.corner}, parameters fitted at {setting.vdd:g} V")
        with ThreadPoolExecutor(max_workers=2) as pool:
            parameters, _ = characterise(setting, pool)

            # run the model over both sweeps
            points = [(source_amplitude(pin), setting.vdd) for pin in DRIVES_DBM]
            points += [(source_amplitude(0.0), supply) for supply in SUPPLIES_V]
            results = run_model(setting, parameters, points, name="model_sweeps")

            # check three points of each sweep against the transistors
            checks = [(pin, setting.vdd) for pin in CHECKED_DRIVES_DBM]
            checks += [(0.0, supply) for supply in CHECKED_SUPPLIES_V]
            jobs = [pool.submit(transistor_run, setting, pin, supply, f"chain_{index}")
                    for index, (pin, supply) in enumerate(checks)]
            transistors = [job.result() for job in jobs]
    except (BenchError, FitError, MeasureError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        return 1

    # write the sweeps
    folder = ROOT / "build" / "sweeps"
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / f"model_{setting.corner}.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sweep", "pin_dbm", "supply_v", "pout_dbm", "pae_pct", "drive_v", "conduction_deg",
                         "clamp", "i0_ma", "i1_ma"])
        labels = [("drive", pin, setting.vdd) for pin in DRIVES_DBM] + [("supply", 0.0, supply)
                                                                        for supply in SUPPLIES_V]
        for (sweep, pin, supply), result in zip(labels, results):
            writer.writerow([sweep, f"{pin:g}", f"{supply:.3f}", f"{result['pout']:.4f}", f"{result['pae']:.3f}",
                             f"{result['va']:.4f}", f"{result['angle']:.2f}", int(result["clamp"] > 0.5),
                             f"{result['i0'] * 1e3:.4f}", f"{result['i1'] * 1e3:.4f}"])
    say(f"wrote {table.relative_to(ROOT)}")

    # compare with the transistors
    model_at = {(round(pin, 3), round(supply, 3)): result for (_, pin, supply), result in zip(labels, results)}
    worst, missed = 0.0, 0
    compared = []
    for (pin, supply), measured in zip(checks, transistors):
        key = (round(pin, 3), round(supply, 3))
        if key not in model_at:
            model_at[key] = run_model(setting, parameters, [(source_amplitude(pin), supply)], name="model_extra")[0]
        model = model_at[key]
        error = abs(model["pout"] - measured["pout"])
        worst = max(worst, error)
        verdict = "agrees" if error <= AGREEMENT_DB else "MISSES"
        missed += error > AGREEMENT_DB
        compared.append((pin, supply, model, measured, error, verdict))
        say(f"check {pin:+.0f} dBm, {supply:.2f} V: model {model['pout']:.2f} dBm "
            f"({'clamp' if model['clamp'] > 0.5 else 'loop'}), transistors {measured['pout']:.2f} dBm, "
            f"error {error:.2f} dB, {verdict}")

    # write the checked points
    points = folder / f"checks_{setting.corner}.csv"
    with points.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin_dbm", "supply_v", "model_pout_dbm", "model_pae_pct", "pout_dbm", "pae_pct",
                         "error_db", "check"])
        for pin, supply, model, measured, error, verdict in compared:
            writer.writerow([f"{pin:g}", f"{supply:.3f}", f"{model['pout']:.4f}", f"{model['pae']:.3f}",
                             f"{measured['pout']:.4f}", f"{measured['pae']:.3f}", f"{error:.4f}", verdict.lower()])
    say(f"wrote {points.relative_to(ROOT)}")
    print(f"sweep_error_db = {worst:.4g}", flush=True)
    print(f"sweep_misses = {missed}", flush=True)
    say(f"done in {time.monotonic() - started:.0f} s")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
