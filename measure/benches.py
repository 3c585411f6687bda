# Bench measurements

import math
import os
import re
from pathlib import Path

import numpy as np

from . import MeasureError, ns, say
from . import loop as swing_loop
from . import raw, stack, stress
from .cycles import (POINTS_PER_CYCLE, READ_CYCLES, Trace, check_settled, crossings, dbm, grid, phasors,
                     reference_shift, settled_power, whole_cycles_before)

ABSORBED_LIMIT = 1e-9
ABSORBED_SHARE_OF_AC = 0.01
ENABLE_SWING_V = 0.5
WAKE_BAND_DB = 1.0
SETTLE_BAND_DB = 0.1
NOISE_FLOOR_DB = 0.001
SLEEP_HALVES_LIMIT = 0.05
QUIET_FLOOR_V = 1e-12


def figure(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"the figure {name} came out as {value}, which is no measurement")
    print(f"{name} = {value:.6g}", flush=True)


def folder(options):
    where = options.dir or os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    where = Path(where)
    if not where.is_dir():
        raise MeasureError(f"the run folder {where} is missing")
    return where


def load(options):
    return raw.read(folder(options) / options.raw)


def names(text):
    return [name.strip().lower() for name in text.split(",") if name.strip()]


def pair(text, option):
    found = names(text)
    if len(found) != 2:
        raise MeasureError(f"{option} takes two names separated by a comma, not '{text}'")
    return found


def differential(waves, outputs):
    positive, negative = (waves.voltage(node) for node in outputs)
    return Trace(waves.time, positive - negative, f"v({outputs[0]})-v({outputs[1]})")


def parse_supply(text):
    source, equals, voltage = text.partition("=")
    if not equals or not source.strip() or not voltage.strip():
        raise MeasureError(f"--supply takes SOURCE=VOLTAGE, not '{text}'")
    return source.strip().lower(), voltage.strip()


def supply_voltage(waves, spec):
    try:
        return float(spec)
    except ValueError:
        pass
    if match := re.fullmatch(r"v\((.+)\)", spec, re.IGNORECASE):
        return Trace(waves.time, waves.voltage(match[1]), spec)
    value = os.environ.get(spec)
    if value is None:
        raise MeasureError(f"the supply voltage {spec} is neither a number, a saved node v(...) nor a set "
                           f"environment variable")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"the environment variable {spec} holds '{value}', not a voltage") from None


def supplies(waves, specs, start, stop):
    """Current delivered by all sources together, and their DC power, both averaged over start to stop."""
    total_current, total_power = 0.0, 0.0
    for text in specs:
        source, spec = parse_supply(text)
        current = Trace(waves.time, -waves.current(source), f"i({source})")
        delivered = current.mean(start, stop)

        # A supply that feeds only decoupling through its bond wire carries charge both ways, and its mean over a
        # window is a small share of that either way. A polarity or sign error gives a mean as large as the swing.
        swing = current.rms(start, stop, delivered)
        if delivered < -max(ABSORBED_LIMIT, ABSORBED_SHARE_OF_AC * swing):
            raise MeasureError(f"source {source} absorbs {-delivered * 1e3:.4g} mA over {ns(start)} to {ns(stop)}: "
                               f"a supply must deliver current, so its polarity or the current's sign is wrong")
        if delivered < 0:
            say(f"source {source} absorbs {-delivered * 1e9:.4g} nA, under {ABSORBED_SHARE_OF_AC:.0%} of its "
                f"{swing * 1e3:.4g} mA rms of charge to and from its decoupling")
        voltage = supply_voltage(waves, spec)
        if isinstance(voltage, Trace):
            power = Trace(waves.time, voltage.values * current.values, source).mean(start, stop)
        else:
            power = voltage * delivered
        say(f"source {source}: {delivered * 1e3:.5g} mA, {power * 1e3:.5g} mW")
        total_current += delivered
        total_power += power
    return total_current, total_power


def drive(options):
    waves = load(options)
    period = 1.0 / (options.rf_ghz * 1e9)
    output = differential(waves, pair(options.outputs, "--outputs"))
    reading = settled_power(output, waves.stop, period, options.load)

    # compute supply power and PAE
    current, power = supplies(waves, options.supply, reading.start, reading.stop)
    if power <= 0:
        raise MeasureError(f"the supplies deliver {power * 1e3:.4g} mW, so PAE can't be computed")
    pout = 1e-3 * 10 ** (reading.pout_dbm / 10)
    pin = 1e-3 * 10 ** (options.pin_dbm / 10)
    pae = 100.0 * (pout - pin) / power

    # read the drain levels
    drains = [Trace(waves.time, waves.voltage(node), node) for node in names(options.drains)]
    if not drains:
        raise MeasureError("--drains names no node")
    levels = [(trace.mean(reading.start, reading.stop), trace.minimum(reading.start, reading.stop), trace.label)
              for trace in drains]
    for mean, low, label in levels:
        say(f"drain {label}: mean {mean:.4f} V, minimum {low:.4f} V")
    lowest_mean = min(levels, key=lambda level: level[0])
    lowest_min = min(levels, key=lambda level: level[1])
    highest_peak = max(trace.maximum(reading.start, reading.stop) for trace in drains)

    # read stress from the drive enable on, so the bench's own start-up does not set it
    devices = stress.flatten(stress.read_netlist(folder(options) / options.deck))
    start = enable_edges(waves, options.enable, falls=False)[0] if options.enable else None
    worst, _ = stress.device_stress(waves, folder(options) / options.deck, start, devices)

    if options.stack:
        sides = stack.find_sides(devices, names(options.drains))
        starts = reading.start + period * np.arange(READ_CYCLES)
        conduction = stack.conduction(waves, sides, starts, period)
        sharing = stack.sharing(waves, sides, reading.start, reading.stop)
    if options.loop:
        above, below = swing_loop.headroom(waves, swing_loop.locate(devices, options.loop), reading.start,
                                           reading.stop)

    figure("pout_dbm", reading.pout_dbm)
    figure("pae_pct", pae)
    figure("hd2_dbc", reading.hd2_dbc)
    figure("idd_ma", current * 1e3)
    figure("vstress_v", worst.volts)
    figure("vstress_ns", worst.time * 1e9)
    figure("drain_dc_v", lowest_mean[0])
    figure("drain_min_v", lowest_min[1])
    figure("drain_peak_v", highest_peak)
    if options.stack:
        figure("conduction_deg", conduction)
        figure("sharing_v", sharing)
    if options.loop:
        figure("loop_floor_mv", above * 1e3)
        figure("loop_clamp_mv", below * 1e3)


def enable_crossings(waves, node):
    """50% crossings of an enable, as (time, rising) pairs, and their description."""
    values = waves.voltage(node)
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < ENABLE_SWING_V:
        raise MeasureError(f"{node} swings {high - low:.3f} V only, so it carries no enable edge")
    edges = crossings(waves.time, values, 0.5 * (low + high))
    shown = ", ".join(f"{'rising' if rising else 'falling'} at {ns(time)}" for time, rising in edges)
    return edges, shown


def enable_edges(waves, node, falls=True):
    edges, shown = enable_crossings(waves, node)
    if falls:
        if len(edges) != 2 or not edges[0][1] or edges[1][1]:
            raise MeasureError(f"{node} must rise once and then fall once, but its 50% crossings are: "
                               f"{shown or 'none'}")
        say(f"{node} rises at {ns(edges[0][0])} and falls at {ns(edges[1][0])}")
        return edges[0][0], edges[1][0]
    if len(edges) != 1 or not edges[0][1]:
        raise MeasureError(f"{node} must rise once and stay high, but its 50% crossings are: {shown or 'none'}")
    say(f"{node} rises at {ns(edges[0][0])}")
    return edges[0][0], None


def clock_window(start, stop, period, what):
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"{what}: {ns(stop - start)} from {ns(start)} holds no whole clock cycle of {ns(period)}")
    say(f"{what}: {count} whole clock cycles, {ns(stop - count * period)} to {ns(stop)}")
    return stop - count * period, stop


def settled_sleep(waves, specs, earliest, stop, clock, cycles):
    """Sleep current of the last whole clock cycles before stop, or None where its two halves disagree."""
    if cycles < 2 or cycles % 2:
        raise MeasureError(f"sleep current: a window of {cycles} clock cycles has no two halves of whole cycles")
    begin, middle = stop - cycles * clock, stop - cycles // 2 * clock
    if begin < earliest - 1e-9 * clock:
        raise MeasureError(f"sleep current: {ns(stop - earliest)} from {ns(earliest)} to the end of the record holds "
                           f"fewer than {cycles} whole clock cycles of {ns(clock)}")
    say(f"sleep current: {cycles} whole clock cycles, {ns(begin)} to {ns(stop)}, in two halves")

    # compare the halves
    first, _ = supplies(waves, specs, begin, middle)
    second, _ = supplies(waves, specs, middle, stop)
    mean = 0.5 * (first + second)
    if not mean > 0:
        raise MeasureError(f"sleep current: the supplies deliver {mean * 1e6:.4g} uA over {ns(begin)} to "
                           f"{ns(stop)}, which is no sleep current")
    step = (second - first) / mean
    say(f"sleep current halves: {first * 1e6:.4g} uA, then {second * 1e6:.4g} uA ({step:+.2%} of their mean)")
    if abs(step) > SLEEP_HALVES_LIMIT:
        say(f"unsettled sleep current: {second * 1e6:.4g} uA over {ns(middle)} to {ns(stop)} against "
            f"{first * 1e6:.4g} uA over {ns(begin)} to {ns(middle)}, {step:+.2%} of their mean, over the "
            f"{SLEEP_HALVES_LIMIT:.0%} limit, so no sleep current is printed")
        return None, step
    return mean, step


def wake_start(output, rise, end, period, final_dbm, load):
    """Start of the first whole cycle from rise on after which every cycle up to end lies within the wake band of
    final_dbm. Cycles end at end, so output left over from an earlier burst that dips after the rise sets the wake
    by the end of its dip."""
    count = math.floor((end - rise) / period)
    if count < 1:
        raise MeasureError(f"{ns(rise)} to {ns(end)} holds no whole RF cycle")
    starts = whole_cycles_before(end, count, period)
    levels = dbm(phasors(output, starts, period), load)
    outside = np.flatnonzero(~(np.abs(levels - final_dbm) <= WAKE_BAND_DB))
    if len(outside) and outside[-1] == count - 1:
        raise MeasureError(f"the output is not within {WAKE_BAND_DB:g} dB of {final_dbm:.3f} dBm in the cycle "
                           f"ending at {ns(end)} ({levels[-1]:.3f} dBm), so the burst from {ns(rise)} never woke")
    awake = starts[outside[-1] + 1] if len(outside) else starts[0]
    say(f"output within {WAKE_BAND_DB:g} dB of {final_dbm:.3f} dBm from {ns(awake)} on")
    return awake


def settled_reading(output, rise, fall, period, options):
    """Settled power of the read window that ends the guard time before a burst's enable falls."""
    end = fall - options.guard_ns * 1e-9
    if end - READ_CYCLES * period <= rise:
        raise MeasureError(f"the burst from {ns(rise)} to {ns(fall)} is too short to read")
    return settled_power(output, end, period, options.load)


def settled_wake(output, rise, fall, period, options):
    """Settled power of a burst from rise to fall, and the time from which every cycle stays within the wake band."""
    reading = settled_reading(output, rise, fall, period, options)
    return reading, wake_start(output, rise, reading.stop, period, reading.pout_dbm, options.load)


def burst(options):
    waves = load(options)
    period = 1.0 / (options.rf_ghz * 1e9)
    clock = 1.0 / (options.clock_mhz * 1e6)
    rise, fall = enable_edges(waves, options.enable)

    # read the settled burst and find the wake time
    output = differential(waves, pair(options.outputs, "--outputs"))
    reading, awake = settled_wake(output, rise, fall, period, options)
    wake = awake - rise

    # average burst and sleep currents
    idd_start, idd_stop = clock_window(awake, reading.stop, clock, "burst current")
    burst_current, _ = supplies(waves, options.supply, idd_start, idd_stop)
    if options.no_sleep:
        say("sleep current not read (--no-sleep)")
    else:
        sleep_current, sleep_step = settled_sleep(waves, options.supply, fall + options.sleep_delay_ns * 1e-9,
                                                  waves.stop, clock, options.sleep_cycles)

    worst, blocks = stress.device_stress(waves, folder(options) / options.deck)
    if options.loop:
        devices = stress.flatten(stress.read_netlist(folder(options) / options.deck))
        above, below = swing_loop.headroom(waves, swing_loop.locate(devices, options.loop), reading.start,
                                           reading.stop)

    figure("pout_dbm", reading.pout_dbm)
    figure("wake_ns", wake * 1e9)
    figure("idd_ma", burst_current * 1e3)
    if not options.no_sleep:
        if sleep_current is not None:
            figure("sleep_ua", sleep_current * 1e6)
        figure("sleep_halves_pct", sleep_step * 100)
        figure("sleep_drift_pct", abs(sleep_step) * 100)
    figure("vstress_v", worst.volts)
    for block, result in sorted(blocks.items()):
        figure(stress.figure_name(block), result.volts)
    if options.loop:
        figure("loop_floor_mv", above * 1e3)
        figure("loop_clamp_mv", below * 1e3)


def enable_pulses(waves, node):
    """Rise and fall times of an enable that rises and falls again at least twice, low at both ends."""
    edges, shown = enable_crossings(waves, node)
    alternate = all(rising == (index % 2 == 0) for index, (_, rising) in enumerate(edges))
    if len(edges) < 4 or len(edges) % 2 or not alternate:
        raise MeasureError(f"{node} must rise and fall again at least twice and end low, but its 50% crossings "
                           f"are: {shown or 'none'}")
    pulses = [(edges[index][0], edges[index + 1][0]) for index in range(0, len(edges), 2)]
    say(f"{node} pulses: " + ", ".join(f"{ns(rise)} to {ns(fall)}" for rise, fall in pulses))
    return pulses


def requests(options):
    waves = load(options)
    period = 1.0 / (options.rf_ghz * 1e9)
    pulses = enable_pulses(waves, options.enable)
    output = differential(waves, pair(options.outputs, "--outputs"))

    # The first burst wakes from sleep and only sets up the state that the first request after it finds.
    # Every burst runs at the same drive, so the settled power of the last, long burst is the final power
    # of each earlier one, which may be too short to settle as closely.
    say(f"final power from the last burst, {ns(pulses[-1][0])} to {ns(pulses[-1][1])}")
    final = settled_reading(output, *pulses[-1], period, options)
    wakes = []
    for index in range(1, len(pulses)):
        rise, fall = pulses[index]
        say(f"request {index}: {ns(rise - pulses[index - 1][1])} after the enable fell")
        end = fall - options.guard_ns * 1e-9
        wakes.append(wake_start(output, rise, end, period, final.pout_dbm, options.load) - rise)

    worst = int(np.argmax(wakes))
    say(f"longest wake after request {worst + 1}")
    stressed, blocks = stress.device_stress(waves, folder(options) / options.deck)

    for index, wake in enumerate(wakes, start=1):
        figure(f"wake_{index}_ns", wake * 1e9)
    figure("wake_ns", wakes[worst] * 1e9)
    figure("pout_dbm", final.pout_dbm)
    figure("vstress_v", stressed.volts)
    for block, result in sorted(blocks.items()):
        figure(stress.figure_name(block), result.volts)


def quiet(options):
    waves = load(options)
    outputs = pair(options.outputs, "--outputs")
    span = options.window_ns * 1e-9
    start = waves.stop - span
    if start < waves.start:
        raise MeasureError(f"the record lasts {ns(waves.stop - waves.start)}, shorter than the "
                           f"{options.window_ns:g} ns window")
    count = POINTS_PER_CYCLE * max(1, math.ceil(span * options.rf_ghz * 1e9))
    times = start + span * np.arange(count + 1) / count
    positive, negative = (Trace(waves.time, waves.voltage(node), node).at(times) for node in outputs)
    say(f"quiet window {ns(start)} to {ns(waves.stop)}, {count + 1} points")

    # compare differential and common mode
    difference = positive - negative
    common = 0.5 * (positive + negative)
    square_differential = np.trapezoid((difference - np.mean(difference)) ** 2, times) / span
    square_common = np.trapezoid((common - np.mean(common)) ** 2, times) / span
    if max(square_differential, square_common) < QUIET_FLOOR_V ** 2:
        raise MeasureError(f"the outputs are constant within {QUIET_FLOOR_V * 1e12:g} pV rms, which no simulated "
                           f"node is, so the record holds no output")
    power_differential = square_differential / options.load
    power_common = square_common / (options.load / 4)
    with np.errstate(divide="ignore"):
        say(f"differential {10 * np.log10(power_differential / 1e-3):.2f} dBm, "
            f"common mode {10 * np.log10(power_common / 1e-3):.2f} dBm")
    figure("pout_dbm", 10 * math.log10(max(power_differential, power_common) / 1e-3))
    if options.release:
        figure("release_v", release_level(waves, options.release, options.enable))


def release_level(waves, node, enable):
    """Highest level of the soft start's release node from the drive enable's rise to the end of the record."""
    if not enable:
        raise MeasureError("--release needs --enable, the drive enable from whose rise the release is read")
    rise, _ = enable_edges(waves, enable, falls=False)
    trace = Trace(waves.time, waves.voltage(node), node)
    highest = trace.maximum(rise, waves.stop)
    say(f"{node} reaches {highest:.4f} V at most from {ns(rise)} to {ns(waves.stop)}")
    return highest


def step_time(waves, options, period):
    if options.step_ns is not None:
        return options.step_ns * 1e-9
    if not options.step_node:
        raise MeasureError("loopstep needs the step time: give --step-ns or --step-node")
    nodes = names(options.step_node)
    values = waves.voltage(nodes[0]) - (waves.voltage(nodes[1]) if len(nodes) > 1 else 0)
    source = Trace(waves.time, values, options.step_node)

    # find the cycle that holds the step
    count = math.floor((waves.stop - waves.start) / period)
    if count < 3:
        raise MeasureError("the record is too short to find the drive step")
    starts = whole_cycles_before(waves.stop, count, period)
    amplitude = np.abs(phasors(source, starts, period))
    change = np.abs(amplitude[2:] - amplitude[:-2])
    cycle = int(np.argmax(change)) + 1
    before, after = amplitude[cycle - 1], amplitude[cycle + 1]
    if before <= 0 or after <= 0:
        raise MeasureError(f"the drive at {options.step_node} is off on one side of the step")
    size = 20 * math.log10(after / before)
    if not 0.5 <= abs(size) <= 1.5:
        raise MeasureError(f"the largest drive step at {options.step_node} is {size:+.3f} dB, not a 1 dB step")
    fraction = min(1.0, max(0.0, (amplitude[cycle] - before) / (after - before)))
    found = starts[cycle] + (1.0 - fraction) * period
    say(f"drive steps by {size:+.3f} dB at {ns(found)}")
    return found


def loopstep(options):
    waves = load(options)
    period = 1.0 / (options.rf_ghz * 1e9)
    step = step_time(waves, options, period)
    count = math.floor((waves.stop - step) / period + 1e-9)
    shift = reference_shift(period)
    if count < READ_CYCLES + shift + 1:
        raise MeasureError(f"the record ends {ns(waves.stop - step)} after the step, too soon to judge settling")
    starts = whole_cycles_before(waves.stop, count, period)
    latest = starts[-READ_CYCLES - shift]
    before = whole_cycles_before(step, READ_CYCLES, period)
    if before[0] < waves.start:
        raise MeasureError(f"the record starts {ns(step - waves.start)} before the step, too late to read the "
                           f"envelope over {READ_CYCLES} cycles before it")

    ringing, settling = [], []
    for node in names(options.drains):
        trace = Trace(waves.time, waves.voltage(node), node)
        peaks = np.max(trace.at(grid(starts, period)), axis=1)
        if np.min(peaks) <= 0:
            raise MeasureError(f"the envelope of {node} is not a positive peak voltage")
        level = 20 * np.log10(peaks)
        check_settled(level[-READ_CYCLES:], level[-READ_CYCLES - shift:-shift], starts[-READ_CYCLES:], shift,
                      period, f"envelope of {node}")
        final = float(np.mean(peaks[-READ_CYCLES:]))
        old = float(np.mean(np.max(trace.at(grid(before, period)), axis=1)))

        # The step pushes the envelope furthest from its old level in its own direction. The first excursion is
        # taken past final in that direction, so the old level's own offset is not mistaken for it.
        deviation = peaks - final
        away = peaks - old
        direction = np.sign(away[int(np.argmax(np.abs(away)))])
        beyond = direction * deviation
        peak = int(np.argmax(beyond)) if np.max(beyond) > 0 else int(np.argmax(np.abs(deviation)))
        excursion = deviation[peak]
        if abs(20 * math.log10(1 + excursion / final)) < 0.01:
            raise MeasureError(f"the envelope of {node} does not respond to the step")

        # Ignore crossings within 0.001 dB of final, where interpolation noise lives.
        opposite = -np.sign(excursion) * deviation[peak + 1:]
        past = float(np.max(opposite)) if len(opposite) else 0.0
        floor = final * (10 ** (NOISE_FLOOR_DB / 20) - 1)
        percent = 100.0 * past / abs(excursion) if past > floor else 0.0

        # find the settling time
        outside = np.flatnonzero(~(np.abs(level - 20 * math.log10(final)) <= SETTLE_BAND_DB))
        settled = starts[outside[-1]] + period if len(outside) else starts[0]
        if settled > latest:
            raise MeasureError(f"the record ends before the envelope of {node} settles: it is outside the "
                               f"{SETTLE_BAND_DB:g} dB band until {ns(settled)}, after the reference cycles "
                               f"start at {ns(latest)}")
        say(f"envelope of {node}: {old:.4f} V before the step, final {final:.4f} V, first excursion "
            f"{excursion * 1e3:+.2f} mV at {ns(starts[peak])}, ringing {percent:.2f} %, settled "
            f"{ns(settled - step)} after the step")
        ringing.append(percent)
        settling.append(settled - step)

    if not ringing:
        raise MeasureError("--drains names no node")
    figure("ringing_pct", max(ringing))
    figure("settle_ns", max(settling) * 1e9)
