#!/usr/bin/env python3
# Magic technologies with one wiring layer's resistance stepped

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import LAYERS  # noqa: E402

STEP = 0.1
TYPICAL_VARIANTS = "variants (),(orig),(si)"


class TechError(Exception):
    pass


def typical_block(lines):
    """First and last line index of the extraction values of the typical style."""
    try:
        start = next(place for place, line in enumerate(lines) if line.strip() == TYPICAL_VARIANTS)
    except StopIteration:
        raise TechError(f"no '{TYPICAL_VARIANTS}' block") from None
    end = next((place for place in range(start + 1, len(lines)) if lines[place].strip().startswith("variants")),
               len(lines))
    return start, end


def stepped(lines, key, factor):
    """The technology with the typical value of the line that starts with key multiplied, and both values."""
    start, end = typical_block(lines)
    words = key.split()
    found = [place for place in range(start, end) if lines[place].split()[:len(words)] == words]
    if len(found) != 1:
        raise TechError(f"{len(found)} lines '{key}' in the typical block, where one was expected")
    place = found[0]
    value = lines[place].split()[len(words)]
    if not value.isdigit():
        raise TechError(f"'{key}' has no whole value in milliohm: {lines[place].strip()}")
    new = round(int(value) * factor)
    if new == int(value):
        raise TechError(f"'{key}' ({value} milliohm) is too small to step by {factor}")
    changed = list(lines)
    changed[place] = f" {key} {new}"
    return changed, int(value), new


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Magic technologies with each wiring layer raised and lowered.")
    parser.add_argument("tech", type=Path, help="the kit's Magic technology file")
    parser.add_argument("folder", type=Path, help="folder for the stepped technologies and steps.txt")
    arguments = parser.parse_args(argv)

    try:
        lines = arguments.tech.read_text(encoding="utf-8").split("\n")
        arguments.folder.mkdir(parents=True, exist_ok=True)
        steps = []
        for layer, key, _, _ in LAYERS:
            values = {}
            for direction, factor in (("raised", 1 + STEP), ("lowered", 1 - STEP)):
                changed, typical, values[direction] = stepped(lines, key, factor)
                (arguments.folder / f"{layer}_{direction}.tech").write_text("\n".join(changed), encoding="utf-8")
            steps.append(f"{layer} {typical} {values['raised']} {values['lowered']}")
            print(f"wiring_tech: {layer} {typical} milliohm, stepped to {values['raised']} and {values['lowered']}")
    except (OSError, TechError) as error:
        print(f"wiring_tech: error: {arguments.tech}: {error}", file=sys.stderr)
        return 1
    (arguments.folder / "steps.txt").write_text("# layer typical raised lowered (milliohm)\n" + "\n".join(steps) + "\n",
                                                encoding="utf-8")
    print(f"wiring_tech: wrote {len(steps) * 2} technologies to {arguments.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
