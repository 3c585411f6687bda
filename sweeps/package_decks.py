"""Bond-wire variants of the RF decks"""

import argparse
import os
import re
import sys

# Supply wire and the ground wire at half of it, as in the package's own default
WIRES = {"0p5n": ("0.5n", "0.25n"), "1n": ("1n", "0.5n"), "2n": ("2n", "1n")}
BENCHES = ("drive", "quiet")

PACKAGE_LINE = re.compile(r"^(Xpackage\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+package)[ \t]*$", re.M)
INCLUDE_LINE = re.compile(r"^(\.include\s+)(\S+)[ \t]*$", re.M)


def variant(text, deck_dir, out_dir, l_supply, l_ground):
    # Set the package's wires on its one instance
    text, count = PACKAGE_LINE.subn(rf"\1 l_supply={l_supply} l_ground={l_ground}", text)
    if count != 1:
        raise ValueError(f"expected one plain Xpackage line, found {count}")

    # Point every relative include back at the project's files
    def relocate(match):
        path = match.group(2)
        if os.path.isabs(path):
            return match.group(0)
        target = os.path.normpath(os.path.join(deck_dir, path))
        return match.group(1) + os.path.relpath(target, out_dir)

    return INCLUDE_LINE.sub(relocate, text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench-dir", default="bench")
    parser.add_argument("--out", default="build/package_sweep")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    # Write one deck for each bench and wire
    for bench in BENCHES:
        source = os.path.join(args.bench_dir, f"{bench}.sp")
        with open(source) as handle:
            text = handle.read()
        for tag, (l_supply, l_ground) in WIRES.items():
            path = os.path.join(args.out, f"{bench}_{tag}.sp")
            try:
                deck = variant(text, args.bench_dir, args.out, l_supply, l_ground)
            except ValueError as error:
                sys.exit(f"package_decks: {source}: {error}")
            with open(path, "w") as handle:
                handle.write(deck)
            print(f"package_decks: wrote {path} (supply {l_supply}, ground {l_ground})")


if __name__ == "__main__":
    main()
