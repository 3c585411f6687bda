# Settled-cycle RF measurement

import sys


class MeasureError(Exception):
    pass


# Every line starts with "measure:", so signoff never reads one as a "name = number" figure.
def say(text):
    print(f"measure: {text}", flush=True)


def fail(text):
    print(f"measure: failed: {text}", file=sys.stderr, flush=True)


def ns(seconds):
    return f"{seconds * 1e9:.2f} ns"
