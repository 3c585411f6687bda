# Model bench: block runs, fits, model and transistors

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError, raw
from measure.benches import differential, supplies
from measure.cycles import Trace, settled_power

from .fit import FitError, crossing, knee_factor, network, square_law

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "pa_class_c.osdi"
RF = 1.75e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
DETECTOR_SHARES = (0.55, 0.68, 0.8)
MODEL_OUTPUTS = ("i0", "i1", "i2", "pout", "pae", "va", "angle", "clamp")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def source_amplitude(pin_dbm):
    """Amplitude of each side's source for the available power from 100 ohm differential."""
    return math.sqrt(4 * SOURCE_OHM * 1e-3 * 10 ** (pin_dbm / 10))


class Setting:
    def __init__(self):
        self.folder = Path(need("SIGNOFF_DIR"))
        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        self.corner = need("SIGNOFF_CORNER")
        self.vdd = float(need("SIGNOFF_VDD"))
        self.vddd = float(os.environ.get("SIGNOFF_VDDD") or self.vdd)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


def need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff sim or signoff run")
    return value


def burst_rf():
    """The burst_rf subcircuit without its includes, so the cells come from the signoff netlist."""
    text = (ROOT / "circuit" / "burst_rf.spice").read_text()
    found = re.search(r"(?ims)^\.subckt burst_rf\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise BenchError("circuit/burst_rf.spice holds no burst_rf subcircuit")
    return found[0] + "\n"


def deck(setting, title, body):
    lines = [title, f".include {setting.header}", f".include {setting.netlist}", ".param vsupply={vdd}"]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def with_supply(text, supply):
    return text if supply is None else text.replace(".param vsupply={vdd}", f".param vsupply={supply:.6g}")


def simulate(setting, name, text):
    """Run one deck in the run folder and return its printed values; any ngspice error fails it."""
    path = setting.folder / f"{name}.sp"
    path.write_text(text)
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    (setting.folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"\berror\b|failed|aborted|singular", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}.sp failed (exit {done.returncode}): " + "; ".join(errors[:4]) +
                         f"; see {name}.log")
    say(f"{name}.sp ran in {time.monotonic() - started:.1f} s")
    return {key.lower(): value for key, value in FIGURE.findall(done.stdout)}


def number(values, name, deck_name):
    if name not in values:
        raise BenchError(f"{deck_name}.sp printed no value of {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise BenchError(f"{deck_name}.sp printed {name} = {values[name]}, which is no number") from None
    if not math.isfinite(value):
        raise BenchError(f"{deck_name}.sp printed {name} = {value}")
    return value


ENABLES = """
* static enables
.param vddl={0.78*vddd}
Vddl vddl_src 0 {vddl}
Venl enl_src 0 {vddl}
Vens ens_src 0 0
Venh enh_src 0 {vsupply}
Renbl enl_src en_bias_l 1k
Renblb ens_src en_bias_lb 1k
Renbh enh_src en_bias_h 1k
Renbhb ens_src en_bias_hb 1k
Rendl enl_src en_drv_l 1k
Rendlb ens_src en_drv_lb 1k
"""

WIRE_GATES = """
* wire loads of burst_rf
CWGP gp 0 25f
CWGN gn 0 25f
CWDP dp 0 40f
CWDN dn 0 40f
"""


def bias_deck(setting):
    """Reference and replica with a sine on the drains at three amplitudes, one copy each."""
    body = [ENABLES]
    for index, share in enumerate(DETECTOR_SHARES, 1):
        body.append(f"""
* copy {index}, drain amplitude {share} of the supply
Vdda{index} vdda_src{index} 0 {{vsupply}}
Rdda{index} vdda_src{index} vdda{index} 0.1
Xref{index} vdda{index} 0 en_bias_l en_bias_lb en_bias_h en_bias_hb iref_pre{index} iref_bias{index} ref_beta
Xbias{index} vdda{index} 0 en_bias_l en_bias_lb en_bias_h en_bias_hb en_drv_l en_drv_lb iref_pre{index} iref_bias{index} dp{index} dn{index} 0 0 vb_pre{index} vg_c{index} vcas{index} bias_replica
Vdp{index} dp{index} 0 dc {{vsupply}} sin({{vsupply}} {{{share}*vsupply}} {RF:.6g} 0 0 0)
Vdn{index} dn{index} 0 dc {{vsupply}} sin({{vsupply}} {{{share}*vsupply}} {RF:.6g} 0 0 180)
CWVG{index} vg_c{index} 0 20f
CWVC{index} vcas{index} 0 20f
CWVB{index} vb_pre{index} 0 15f
""")
    measures = ["", "* measure", ".tran 10p 150n 0 10p"]
    for index in range(1, len(DETECTOR_SHARES) + 1):
        measures.append(f".meas tran detector{index} avg par('v(xbias{index}.hold)-v(xbias{index}.refh)') "
                        f"from=120n to=150n")
    measures += [".meas tran vg_c avg v(vg_c1) from=120n to=150n",
                 ".meas tran vcas avg v(vcas1) from=120n to=150n",
                 ".meas tran vb_pre avg v(vb_pre1) from=120n to=150n",
                 ".meas tran ibias avg i(vdda1) from=120n to=150n"]
    control = "\n".join(measures + [".control", "set num_threads=1", "run", ".endc", ""])
    return deck(setting, "Replica bias and swing-loop detector", "".join(body) + control)


def core_dc_deck(setting, vcas, follow):
    """DC curves of the output stage, with the top gate following its share of the drain swing."""
    return deck(setting, "Output stage DC curves", f"""
* bias and sweeps
Vg gp 0 0
Vd dp 0 {{vsupply}}
Bcas vcas 0 V = {vcas:.6g} + {follow:.6g} * (v(dp) - {{vsupply}})
Xcore 0 gp 0 vcas dp dp_off pa_core
Voff dp_off 0 {{vsupply}}

.control
set num_threads=1
dc Vg 0 1.4 0.01 Vd 0.05 2.0 0.05
wrdata core_dc.txt -i(Vd)
.endc
""")


def network_deck(setting, vg_c, vcas):
    return deck(setting, "Drain load of the output network", f"""
* supply and bias
Vdda vdda 0 {{vsupply}}
Vvg gp 0 {vg_c:.6g}
Vvgn gn 0 {vg_c:.6g}
Vvc vcas 0 {vcas:.6g}
Xcore 0 gp gn vcas dp dn pa_core
Xmatch vdda 0 dp dn outp outn match_net
{WIRE_GATES}
* load
Rlp outp 0 {LOAD_OHM:g}
Rln outn 0 {LOAD_OHM:g}

* unit drain currents, unequal at DC for the choke resistance
Ip dp 0 dc 10m ac 1
In dn 0 dc 20m ac 1 180

.control
set num_threads=1
op
let rdc = (v(dp) - v(dn)) / 10m
print rdc
ac lin 3 {RF:.6g} {3 * RF:.6g}
let z1re = real(v(dp)[0])
let z1im = imag(v(dp)[0])
let z2re = real(v(dp)[1])
let z2im = imag(v(dp)[1])
let z3re = real(v(dp)[2])
let z3im = imag(v(dp)[2])
let out1re = real(v(outp)[0])
let out1im = imag(v(outp)[0])
let top1re = real(v(xcore.gtp)[0])
let top1im = imag(v(xcore.gtp)[0])
print z1re z1im z2re z2im z3re z3im out1re out1im top1re top1im
.endc
""")


def predriver_deck(setting, vb_pre, vg_c, vcas, pin_dbm):
    amplitude = source_amplitude(pin_dbm)
    return deck(setting, "Pre-driver into the output stage at its clamp", f"""
* supplies
Vpre vpre_src 0 {{vsupply}}
Rpre vpre_src vdda_pre 0.1
Vdda vdda_src 0 {{vsupply}}
Rdda vdda_src vdda 0.1
{ENABLES}
* replica outputs at their settled values
Vvb vb_pre 0 {vb_pre:.6g}
Vvg vg_c 0 {vg_c:.6g}
Vvc vcas 0 {vcas:.6g}

* drive
Vsp src_p 0 dc 0 sin(0 {amplitude:.6g} {RF:.6g} 0 0 0)
Vsn src_n 0 dc 0 sin(0 {amplitude:.6g} {RF:.6g} 0 0 180)
Rsp src_p rfin_p {SOURCE_OHM:g}
Rsn src_n rfin_n {SOURCE_OHM:g}

Xpre vdda_pre 0 en_drv_l rfin_p rfin_n vb_pre vg_c gp gn predriver
Xcore 0 gp gn vcas dp dn pa_core
Xmatch vdda 0 dp dn rfout_p rfout_n match_net
{WIRE_GATES}
* load
Rlp rfout_p 0 {LOAD_OHM:g}
Rln rfout_n 0 {LOAD_OHM:g}

.control
set num_threads=1
set filetype=binary
save v(gp) v(gn) i(vpre)
tran 5p 120n 0 5p
write predriver.raw
.endc
""")


def chain_deck(setting, pin_dbm, name):
    amplitude = source_amplitude(pin_dbm)
    return deck(setting, "RF chain under drive", burst_rf() + f"""
* supplies at the pins
Vdda vdda_src 0 {{vsupply}}
Rdda vdda_src vdda 0.1
Vddd vddd_src 0 {{vddd}}
Rddd vddd_src vddd 0.1
Rddl vddl_src vddl 0.1
{ENABLES}
* drive
Vsp src_p 0 dc 0 sin(0 {amplitude:.6g} {RF:.6g} 0 0 0)
Vsn src_n 0 dc 0 sin(0 {amplitude:.6g} {RF:.6g} 0 0 180)
Rsp src_p rfin_p {SOURCE_OHM:g}
Rsn src_n rfin_n {SOURCE_OHM:g}

Xdut vdda vddd vddl 0 rfin_p rfin_n rfout_p rfout_n en_bias_l en_bias_lb en_bias_h en_bias_hb en_drv_l en_drv_lb burst_rf

* load
Rlp rfout_p 0 {LOAD_OHM:g}
Rln rfout_n 0 {LOAD_OHM:g}

.control
set num_threads=1
set filetype=binary
save v(rfout_p) v(rfout_n) v(xdut.gp) v(xdut.gn) i(vdda) i(vddd)
tran 5p 450n 0 5p
write {name}.raw
.endc
""")


def model_deck(parameters, points):
    """The compiled model at each (source amplitude, supply) point."""
    listed = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    runs = []
    for index, (amplitude, supply) in enumerate(points):
        runs += [f"alter Vdrive dc = {amplitude:.6g}", f"alter Vsupply dc = {supply:.6g}", "op",
                 *(f"let {name}{index} = v({name})" for name in MODEL_OUTPUTS),
                 "print " + " ".join(f"{name}{index}" for name in MODEL_OUTPUTS)]
    return "\n".join(["Class-C output stage model", ".control", f"pre_osdi {OSDI}", ".endc",
                      "Vdrive drive 0 0", "Vsupply supply 0 1.8",
                      "N1 drive supply " + " ".join(MODEL_OUTPUTS) + " stage",
                      f".model stage pa_class_c {listed}", ".control", "set num_threads=1", *runs, ".endc", ".end", ""])



def run_model(setting, parameters, points, name="model"):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing: run make all")
    values = simulate(setting, name, model_deck(parameters, points))
    return [{key: number(values, f"{key}{index}", name) for key in MODEL_OUTPUTS} for index in range(len(points))]


def settled_amplitude(waves, positive, negative, stop):
    trace = Trace(waves.time, waves.voltage(positive) - waves.voltage(negative), f"{positive}-{negative}")
    reading = settled_power(trace, stop, 1 / RF, 1.0)
    return math.sqrt(2e-3 * 10 ** (reading.pout_dbm / 10)), reading


def read_chain(setting, name, supply, pin_dbm):
    """Settled output power, PAE and gate amplitude of a transistor run."""
    waves = raw.read(setting.folder / f"{name}.raw")
    reading = settled_power(differential(waves, ("rfout_p", "rfout_n")), waves.stop, 1 / RF, 2 * LOAD_OHM)
    _, power = supplies(waves, [f"vdda={supply}", f"vddd={setting.vddd}"], reading.start, reading.stop)
    gate, _ = settled_amplitude(waves, "xdut.gp", "xdut.gn", waves.stop)
    pout = 1e-3 * 10 ** (reading.pout_dbm / 10)
    pin = 1e-3 * 10 ** (pin_dbm / 10)
    return {"pout": reading.pout_dbm, "pae": 100 * (pout - pin) / power, "va": gate / 2}


def characterise(setting, pool):
    """Run the block decks at the corner and fit the model's parameters."""
    vsupply = setting.vdd

    # run the replica and its detector
    bias = simulate(setting, "bias", bias_deck(setting))
    vg_c = number(bias, "vg_c", "bias")
    vcas = number(bias, "vcas", "bias")
    vb_pre = number(bias, "vb_pre", "bias")
    ibias = -number(bias, "ibias", "bias")
    differences = [number(bias, f"detector{index}", "bias") for index in range(1, len(DETECTOR_SHARES) + 1)]
    found, outside = crossing(np.array(DETECTOR_SHARES) * vsupply, differences)
    swing = found / vsupply
    say(f"replica: VG_C {vg_c:.4f} V, VCAS {vcas:.4f} V, VB_PRE at the clamp {vb_pre:.4f} V, "
        f"bias and reference {ibias * 1e3:.3f} mA")
    say("detector: " + ", ".join(f"{share * vsupply:.3f} V gives {difference * 1e3:+.2f} mV"
                                  for share, difference in zip(DETECTOR_SHARES, differences)) +
        f", so the loop holds the drain peak {swing:.4f} of the supply above its mean" +
        (", extended beyond the sampled amplitudes" if outside else ""))
    if ibias <= 0:
        raise BenchError(f"the bias supply delivers {ibias * 1e3:.4g} mA")

    # start the pre-driver at the clamp while the small decks run
    pre_job = pool.submit(simulate, setting, "predriver", predriver_deck(setting, vb_pre, vg_c, vcas, 0.0))

    # take the drain load and the top gate's share of the swing
    load = simulate(setting, "network", network_deck(setting, vg_c, vcas))
    impedance = []
    for index in range(3):
        drain = complex(number(load, f"z{index + 1}re", "network"), number(load, f"z{index + 1}im", "network"))
        impedance.append(-drain)
    first, efficiency = network(-impedance[0], complex(number(load, "out1re", "network"),
                                                       number(load, "out1im", "network")), LOAD_OHM)
    follow = complex(number(load, "top1re", "network"), number(load, "top1im", "network")) / -impedance[0]
    rdc = number(load, "rdc", "network")
    say(f"network: {first.real:.2f} {first.imag:+.2f}j ohm at the drain, {100 * efficiency:.1f}% to the load, "
        f"{impedance[1].real:.2f} {impedance[1].imag:+.2f}j and {impedance[2].real:.2f} {impedance[2].imag:+.2f}j ohm "
        f"at the 2nd and 3rd harmonic, choke {rdc:.2f} ohm, top gate follows {abs(follow):.3f} of the drain")
    if rdc < 0:
        raise BenchError(f"the choke resistance came out as {rdc:.4g} ohm")

    # fit the square law and the knee
    simulate(setting, "core_dc", core_dc_deck(setting, vcas, follow.real))
    sweep = np.loadtxt(setting.folder / "core_dc.txt")
    if sweep.ndim != 2 or sweep.shape[1] < 2:
        raise BenchError("core_dc.txt holds no two-column sweep")
    gates = np.arange(0, 1.4 + 1e-9, 0.01)
    drains = np.arange(0.05, 2.0 + 1e-9, 0.05)
    if sweep.shape[0] != gates.size * drains.size:
        raise BenchError(f"core_dc.txt holds {sweep.shape[0]} points, not {gates.size * drains.size}")
    current = sweep[:, 1].reshape(drains.size, gates.size)

    # wait for the pre-driver's gate swing
    pre_job.result()
    waves = raw.read(setting.folder / "predriver.raw")
    gate, _ = settled_amplitude(waves, "gp", "gn", waves.stop)
    va_max = gate / 2
    start, stop = waves.stop - 10 / RF, waves.stop
    ipre = -Trace(waves.time, waves.current("vpre"), "i(vpre)").mean(start, stop)
    gain = va_max / source_amplitude(0.0)
    say(f"pre-driver at the clamp: gate amplitude {va_max:.4f} V a side at 0 dBm, {ipre * 1e3:.3f} mA")

    top = int(np.argmin(np.abs(drains - vsupply)))
    k, vt, residual = square_law(gates, current[top], vg_c, vg_c + va_max)
    say(f"square law at {drains[top]:.2f} V: k {k:.4f} A/V^2, vt {vt:.4f} V, rms error {100 * residual:.2f}% of the peak")
    grid_gate, grid_drain = np.meshgrid(gates, drains)
    inside = (grid_gate <= vg_c + va_max) & (grid_drain <= vsupply)
    knee = knee_factor(grid_gate[inside], grid_drain[inside], current[inside], k, vt)
    say(f"triode entry at {knee:.3f} times the overdrive")
    idle = float(np.interp(vg_c, gates, current[top]))

    parameters = {"k": k, "vt": vt, "knee": knee, "vg": vg_c, "gain": gain,
                  "r1": impedance[0].real, "x1": impedance[0].imag, "r2": impedance[1].real,
                  "x2": impedance[1].imag, "r3": impedance[2].real, "x3": impedance[2].imag,
                  "rdc": rdc, "eta": efficiency, "swing": swing, "ipre": ipre, "ibias": ibias}
    return parameters, {"idle": idle, "follow": abs(follow)}


def main(argv=None):
    options = argparse.ArgumentParser(description="Fit the class-C model at the signoff corner and compare its "
                                                  "output power with the transistors at 0 dBm drive.")
    options.parse_args(argv)
    started = time.monotonic()
    try:
        setting = Setting()
        say(f"corner {setting.corner}, {setting.vdd:g} V, run folder {setting.folder}")
        with ThreadPoolExecutor(max_workers=2) as pool:
            chain = pool.submit(simulate, setting, "chain", chain_deck(setting, 0.0, "chain"))
            parameters, extra = characterise(setting, pool)
            chain.result()
        say("parameters: " + ", ".join(f"{key} {value:.5g}" for key, value in parameters.items()))
        result = run_model(setting, parameters, [(source_amplitude(0.0), setting.vdd)])[0]
        transistors = read_chain(setting, "chain", setting.vdd, 0.0)
    except (BenchError, FitError, MeasureError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        return 1

    say(f"model: {result['pout']:.3f} dBm, PAE {result['pae']:.2f}%, gate drive {result['va']:.4f} V, "
        f"conduction {result['angle']:.1f} deg, {'at the clamp' if result['clamp'] > 0.5 else 'loop settled'}")
    say(f"transistors: {transistors['pout']:.3f} dBm, PAE {transistors['pae']:.2f}%, gate drive "
        f"{transistors['va']:.4f} V")
    for name, value in (("pout_dbm", transistors["pout"]), ("pae_pct", transistors["pae"]),
                        ("drive_v", transistors["va"]), ("model_pout_dbm", result["pout"]),
                        ("model_pae_pct", result["pae"]), ("model_drive_v", result["va"]),
                        ("model_conduction_deg", result["angle"]), ("model_clamp", result["clamp"]),
                        ("core_idle_ua", extra["idle"] * 1e6),
                        ("pout_error_db", abs(result["pout"] - transistors["pout"]))):
        if not math.isfinite(value):
            print(f"model: failed: {name} came out as {value}", file=sys.stderr, flush=True)
            return 1
        print(f"{name} = {value:.6g}", flush=True)
    say(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
