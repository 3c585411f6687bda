# Command line of the measurement

import argparse
import sys

from . import MeasureError, fail
from . import benches

SUPPLY_HELP = ("supply source and its voltage as SOURCE=VOLTAGE, repeated for each supply; VOLTAGE is a number, "
               "an environment variable (SIGNOFF_VDD) or a saved node (v(vdda_src)); the branch current i(SOURCE) "
               "is negative while the source delivers (default: vdda=SIGNOFF_VDD and vddd=SIGNOFF_VDDD)")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure",
                                  description="Settled-cycle figures of a burst-driver bench, read from the "
                                              "waveforms that its deck wrote in $SIGNOFF_DIR.")
    kinds = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name, summary):
        sub = kinds.add_parser(name, help=summary, description=summary)
        sub.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
        sub.add_argument("--raw", default="waves.raw", help="waveform file in the run folder (default: waves.raw)")
        sub.add_argument("--deck", default="run.sp", help="deck in the run folder, read for vstress (default: run.sp)")
        sub.add_argument("--rf-ghz", type=float, default=1.75, help="RF frequency in GHz (default: 1.75)")
        return sub

    def outputs(sub):
        sub.add_argument("--outputs", default="rfout_p,rfout_n",
                         help="output nodes P,N, each loaded by 50 ohm to ground (default: rfout_p,rfout_n)")
        sub.add_argument("--load", type=float, default=100.0, help="differential load in ohm (default: 100)")

    def supply(sub):
        sub.add_argument("--supply", action="append", help=SUPPLY_HELP)

    def loop(sub):
        sub.add_argument("--loop", metavar="INTEGRATOR,FLOOR,CLAMP",
                         help="also print the swing loop's settled headroom: the integrator node, the follower "
                              "that floors it and the amplifier device that drives it (xdut.xbias.int,"
                              "xdut.xbias.xmf4,xdut.xbias.xmb); their vth and vdsat must be saved")

    def drains(sub):
        sub.add_argument("--drains", default="xdut.dp,xdut.dn",
                         help="drain nodes, separated by commas; the worst side is printed (default: xdut.dp,xdut.dn)")

    sub = bench("drive", "Output power, PAE, second harmonic, current, drain levels and device stress of a "
                         "settled drive run.")
    outputs(sub)
    supply(sub)
    drains(sub)
    sub.add_argument("--pin-dbm", type=float, default=0.0, help="available input power in dBm (default: 0)")
    sub.add_argument("--enable", help="drive enable node, which rises once; device stress is read from its rise "
                                      "(default: the whole record)")
    sub.add_argument("--stack", action="store_true",
                     help="also print the bottom devices' conduction angle and the stack's sharing, from the "
                          "stacks on the drains and their saved bottom-device currents")
    loop(sub)

    sub = bench("burst", "Burst power, wake time, burst and sleep current and device stress of a whole burst.")
    outputs(sub)
    supply(sub)
    sub.add_argument("--enable", default="burst_en", help="burst enable node (default: burst_en)")
    sub.add_argument("--guard-ns", type=float, default=5.0,
                     help="the read window ends this long before the enable falls (default: 5)")
    sub.add_argument("--clock-mhz", type=float, default=52.0, help="clock frequency in MHz (default: 52)")
    sub.add_argument("--sleep-delay-ns", type=float, default=300.0,
                     help="the sleep window starts this long after the enable falls at the earliest (default: 300)")
    sub.add_argument("--sleep-cycles", type=int, default=4,
                     help="sleep current is read over this even number of whole clock cycles at the end of the "
                          "record, whose two halves must agree within 5%% (default: 4)")
    sub.add_argument("--no-sleep", action="store_true",
                     help="read no sleep current, for a record that ends before the IP has settled asleep")
    loop(sub)

    sub = bench("requests", "Wake time and power of each burst requested again after an earlier one ended.")
    outputs(sub)
    sub.add_argument("--enable", default="burst_en",
                     help="burst enable node, which rises and falls again at least twice (default: burst_en)")
    sub.add_argument("--guard-ns", type=float, default=5.0,
                     help="each read window ends this long before the enable falls (default: 5)")

    sub = bench("quiet", "Output power of the enabled chain with its source quiet, all frequencies.")
    outputs(sub)
    sub.add_argument("--window-ns", type=float, default=50.0, help="read the last this many ns (default: 50)")
    sub.add_argument("--release", help="also print the highest level of this soft-start release node after the "
                                       "drive enable rises (release_v)")
    sub.add_argument("--enable", help="drive enable node, which rises once; needed with --release")

    sub = bench("loopstep", "Ringing and settling of the drain envelope after a 1 dB step of the drive.")
    drains(sub)
    sub.add_argument("--step-ns", type=float, help="time of the drive step in ns")
    sub.add_argument("--step-node", help="saved source node (or P,N pair) whose amplitude steps, "
                                         "used when --step-ns is not given")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    if hasattr(options, "supply") and not options.supply:
        options.supply = ["vdda=SIGNOFF_VDD", "vddd=SIGNOFF_VDDD"]
    try:
        getattr(benches, options.bench)(options)
    except MeasureError as error:
        fail(f"{options.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
