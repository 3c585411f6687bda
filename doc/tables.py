#!/usr/bin/env python3
# Result tables for the README and the datasheet

import csv
import sys
import tomllib
from pathlib import Path

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/burst_driver/spec")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# what each bench simulates
VIEWS = {
    "burst": "extracted core and sequencer cells, other blocks schematic",
    "rerequest": "extracted core and sequencer cells, other blocks schematic",
    "startup_rail": "schematic, sequencer cells extracted",
    "startup": "schematic",
    "rail": "schematic, sequencer cells extracted",
    "model": "model against extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed layout, OpenSTA",
}
CIRCUIT_VIEW = "extracted core, other blocks schematic"


def rows():
    """The configuration's rows, locked ones first, as name: (figure, limit text, unit, max or min)."""
    found = {}
    for path in ("signoff/burst_driver.limits.toml", "signoff/burst_driver.toml"):
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            bound = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
            if "statistic" in row:
                bound = f"{row['statistic']} {bound}"
            found[row["name"]] = (row["figure"], bound, row.get("unit", ""), "max" in row, row.get("stretch", False))
    return found


def values():
    table = {}
    with open(RUN / "values.csv", newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].replace(",", " ").split()[0]
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return table


def worst(numbers, is_max):
    return max(numbers) if is_max else min(numbers)


def main():
    print(f"tables: reading {RUN / 'values.csv'}", file=sys.stderr)
    measured = values()
    table = rows()

    # worst over every corner and sample, for the datasheet
    print("| Row | Figure | Limit | Worst | Where | View |")
    print("| --- | --- | --- | --- | --- | --- |")
    for name, (figure, bound, unit, is_max, stretch) in table.items():
        found = [(number, corner) for corner, numbers in measured.get(name, {}).items() for number in numbers]
        view = VIEWS.get(figure.split(".")[0], CIRCUIT_VIEW)
        value, where = "not measured", ""
        if found:
            number, where = worst(found, is_max)
            value = f"{number:.4g}"
        print(f"| {name + ' (stretch)' * stretch} | {figure} | {bound} {unit} | {value} | {where} | {view} |")
    print()

    # every corner, for the README
    print("| Row | Figure | Limit | " + " | ".join(CORNERS) + " |")
    print("| --- | --- | --- | " + " | ".join("---" for _ in CORNERS) + " |")
    for name, (figure, bound, unit, is_max, stretch) in table.items():
        cells = []
        for corner in CORNERS:
            numbers = measured.get(name, {}).get(corner)
            cells.append(f"{worst(numbers, is_max):.4g}" if numbers else "")
        label = name + " (stretch)" * stretch
        print(f"| {label} | {figure} | {bound} {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
