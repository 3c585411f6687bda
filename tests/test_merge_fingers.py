# Finger merge of the extracted output stage

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "layout" / "merge_fingers.py"


def merge(source, target, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), *options, str(source), str(target)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def devices(path):
    return {line.split()[0]: line for line in path.read_text().splitlines() if line.startswith("X")}


def test_fingers_merge_by_nets_and_length(tmp_path):
    print("merge_fingers: hand-written case")
    target = tmp_path / "merged.spice"
    result = merge(CASES / "fingers.spice", target)
    assert result.returncode == 0
    assert "9 fingers into 4 transistors" in result.stdout
    found = devices(target)

    # four fingers, one drawn the other way round
    assert found["X0"] == ("X0 D G mid VSS sky130_fd_pr__nfet_01v8 "
                           "ad=4.025 pd=26.61 as=2.975 ps=18.99 w=20 l=0.15 nf=4")

    # three narrower fingers, the last one after the capacitors
    assert found["X3"] == ("X3 mid G VSS VSS sky130_fd_pr__nfet_01v8 "
                           "ad=0.6 pd=3.6 as=0.9 ps=3.9 w=7.5 l=0.15 nf=3")

    # other nets and another length stay apart
    assert found["X5"].endswith("w=5 l=0.15 nf=1")
    assert found["X6"].startswith("X6 mid G VSS VSS") and found["X6"].endswith("w=2.5 l=0.3 nf=1")
    assert sorted(found) == ["X0", "X3", "X5", "X6", "X8"]


def test_finger_limit_splits_groups(tmp_path):
    print("merge_fingers: at most two fingers a device")
    target = tmp_path / "merged.spice"
    result = merge(CASES / "fingers.spice", target, "--most-fingers", "2")
    assert result.returncode == 0
    assert "9 fingers into 6 transistors" in result.stdout
    found = devices(target)
    assert found["X0"].endswith("ad=2.375 pd=15.95 as=1.325 ps=8.33 w=10 l=0.15 nf=2")
    assert found["X2"].endswith("ad=1.65 pd=10.66 as=1.65 ps=10.66 w=10 l=0.15 nf=2")
    assert found["X3"].endswith("w=5 l=0.15 nf=2")
    assert found["X9"].endswith("ad=0.2 pd=1.2 as=0.3 ps=1.3 w=2.5 l=0.15 nf=1")


def test_other_lines_pass_through(tmp_path):
    print("merge_fingers: pass-through lines")
    target = tmp_path / "merged.spice"
    assert merge(CASES / "fingers.spice", target).returncode == 0
    lines = target.read_text().splitlines()
    assert lines[0] == "* finger merge case"
    assert lines[1] == ".subckt pair VSS G D"
    assert "X8 mid VSS sky130_fd_pr__cap_mim_m3_1 l=16 w=16" in lines
    assert "Cw0 D mid 1.4856e-13" in lines
    assert lines[-1] == ".ends pair"
    assert not any(" m=" in line or "mult=" in line for line in lines)


def test_garbled_line_fails(tmp_path):
    print("merge_fingers: garbled parameter")
    source = tmp_path / "garbled.spice"
    text = (CASES / "fingers.spice").read_text()
    source.write_text(text.replace("ad=0.3 pd=1.3", "ad=0.3 pd=1.3.1", 1))
    target = tmp_path / "merged.spice"
    result = merge(source, target)
    assert result.returncode != 0
    assert "line 7" in result.stderr
    assert not target.exists()


def test_transistor_without_junction_fails(tmp_path):
    print("merge_fingers: finger with no source perimeter")
    source = tmp_path / "short.spice"
    text = (CASES / "fingers.spice").read_text()
    source.write_text(text.replace("as=0.4 ps=1.4 ", "as=0.4 ", 1))
    result = merge(source, tmp_path / "merged.spice")
    assert result.returncode != 0
    assert "without ps" in result.stderr


def test_missing_file_fails(tmp_path):
    print("merge_fingers: missing netlist")
    target = tmp_path / "merged.spice"
    result = merge(tmp_path / "absent.spice", target)
    assert result.returncode != 0
    assert not target.exists()


def resistors(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines() if line.startswith("R")}


def layer_of(name):
    return name.split("_")[1]


def write_wiring(folder, network, broken=None):
    """Write the typical case network and its copies with each layer raised and lowered by 10%."""
    sys.path.insert(0, str(ROOT / "layout"))
    from merge_fingers import LAYERS

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "steps.txt").write_text("".join(f"{layer} 100 110 90\n" for layer, *_ in LAYERS))
    runs = {"typical": (None, 1.0)}
    runs.update({f"{layer}_{direction}": (layer, factor) for layer, *_ in LAYERS
                 for direction, factor in (("raised", 1.1), ("lowered", 0.9))})
    for run, (stepped, factor) in runs.items():
        lines = []
        for line in network.splitlines():
            words = line.split()
            if words and words[0].startswith("R_") and layer_of(words[0]) == stepped:
                words[3] = repr(float(words[3]) * factor)
                line = " ".join(words)
            lines.append(line)
        (folder / run).mkdir(exist_ok=True)
        text = "\n".join(lines) + "\n"
        if run == broken:
            text = text.replace("R_metal1_0 GP GP.n0 2", "R_metal1_0 GP GP.n0 2x")
        (folder / run / "pa_core_wiring.spice").write_text(text)
    return folder


def wiring_merge(tmp_path, network=None, broken=None, *options):
    network = network or (CASES / "wiring_network.spice").read_text()
    folder = write_wiring(tmp_path / "wiring", network, broken)
    target = tmp_path / "merged.spice"
    result = merge(CASES / "wiring_fingers.spice", target, "--wiring", str(folder), *options)
    return result, target


def scale_terms(words):
    """The scale's terms as {parameter: fraction of the value}."""
    expression = words[4].removeprefix("scale={").removesuffix("}")
    terms = {}
    for term in expression.replace("-", "+-").split("+"):
        if term:
            fraction, parameter, _ = term.split("*")[0], *term.split("*")[1].split("/")
            terms[parameter] = float(fraction)
    return terms


def test_gate_wiring_of_known_network(tmp_path):
    print("merge_fingers: gate nets with a known answer")
    result, target = wiring_merge(tmp_path)
    assert result.returncode == 0
    found = resistors(target)

    # 1 A through 2 ohm of metal 1, then 0.5 A through each 4 ohm licon branch
    assert found["Rwire_GP"][1:3] == ["GP", "GP_wiring"]
    assert float(found["Rwire_GP"][3]) == pytest.approx(4.0, abs=1e-3)
    assert scale_terms(found["Rwire_GP"]) == pytest.approx(
        {"sw_rcp1": 0.5, "sw_sky130_fd_pr__res_generic_m1_rs": 0.5}, abs=1e-4)

    # measured from the capacitor plate: 1 A through 1 ohm, half of it through the 3 ohm bar
    assert float(found["Rwire_GTP"][3]) == pytest.approx(1.75, abs=1e-3)

    # two fingers of 5 um by 0.15 um, both ends contacted: 48.2 * (5 / 12 + 0.11 / 2) / 0.15 / 2
    assert found["RXP1_gate"][1:3] == ["GP_wiring", "XP1_gate"]
    assert float(found["RXP1_gate"][3]) == pytest.approx(75.78, abs=0.1)
    assert scale_terms(found["RXP1_gate"]) == {"sw_rp1": 1.0}
    assert devices(target)["XP1"].startswith("XP1 mid XP1_gate VSS_GP VSS ")


@pytest.mark.parametrize("swap", [False, True], ids=["p_longer", "n_longer"])
def test_ground_wiring_splits_by_side(tmp_path, swap):
    print(f"merge_fingers: ground net shared by two sides, sides swapped {swap}")
    network = (CASES / "wiring_network.spice").read_text()
    own = {"GP": 2.0, "GN": 3.0}
    if swap:
        own = {"GP": 3.0, "GN": 2.0}
        network = network.replace("VSS.n0 VSS.n1 2", "VSS.n0 VSS.n1 3").replace("VSS.n0 VSS.n2 3", "VSS.n0 VSS.n2 2")
    result, target = wiring_merge(tmp_path, network)
    assert result.returncode == 0
    found = resistors(target)

    # the 5 ohm diffusion pieces are left to the transistor model
    assert found["Rsd_VSS"][1:3] == ["VSS", "VSS_wiring"]
    assert float(found["Rsd_VSS"][3]) == pytest.approx(1.0, abs=1e-3)
    assert scale_terms(found["Rsd_VSS"]) == pytest.approx({"sw_sky130_fd_pr__res_generic_m4_rs": 1.0}, abs=1e-4)
    for side in ("GP", "GN"):
        assert found[f"Rsd_VSS_{side}"][1:3] == ["VSS_wiring", f"VSS_{side}"]
        assert float(found[f"Rsd_VSS_{side}"][3]) == pytest.approx(own[side], abs=1e-3)
    listed = devices(target)
    assert listed["XP1"].split()[3] == "VSS_GP"
    assert listed["XN1"].startswith("XN1 midn GN VSS_GN VSS ")
    assert listed["XD"].startswith("XD VSS VSS VSS VSS ")


def test_drain_wiring_and_corner_report(tmp_path):
    print("merge_fingers: drain net of one side, and its value at the kit's high and low corners")
    kit = Path("/opt/pdk/sky130A/libs.tech/combined/continuous")
    result, target = wiring_merge(tmp_path, None, None, "--corners", str(kit / "parameters_res_high.spice"),
                                  str(kit / "parameters_res_low.spice"))
    assert result.returncode == 0
    found = resistors(target)
    assert float(found["Rsd_DP"][3]) == pytest.approx(0.7, abs=1e-3)
    assert devices(target)["XT1"].startswith("XT1 DP_wiring XT1_gate mid VSS ")

    # 0.5 ohm of metal 5 (0.0275, 0.032, 0.022) and 0.2 ohm of via4 (3.41, 6.623, 1.373)
    high = 0.5 * 0.032 / 0.0275 + 0.2 * 6.623 / 3.41
    low = 0.5 * 0.022 / 0.0275 + 0.2 * 1.373 / 3.41
    assert f"Rsd_DP: 0.7000 ohm, {high:.4f} high, {low:.4f} low" in result.stdout


def test_finger_with_one_gate_end_fails(tmp_path):
    print("merge_fingers: a finger whose gate reaches the wiring at one end only")
    network = (CASES / "wiring_network.spice").read_text().replace("R_poly_6 GP.t1 GP.n2 800\n", "")
    result, target = wiring_merge(tmp_path, network)
    assert result.returncode != 0
    assert "XP2" in result.stderr and "at 1 end" in result.stderr
    assert not target.exists()


def test_finger_with_a_dead_end_fails(tmp_path):
    print("merge_fingers: a finger whose second gate end leads nowhere")
    network = (CASES / "wiring_network.spice").read_text().replace("R_licon_2 GP.n0 GP.n2 4", "R_licon_2 GP.n9 GP.n2 4")
    result, target = wiring_merge(tmp_path, network)
    assert result.returncode != 0
    assert "at 1 end" in result.stderr
    assert not target.exists()


def test_wiring_missing_fails(tmp_path):
    print("merge_fingers: missing wiring extraction")
    folder = write_wiring(tmp_path / "wiring", (CASES / "wiring_network.spice").read_text())
    (folder / "via2_lowered" / "pa_core_wiring.spice").unlink()
    target = tmp_path / "merged.spice"
    result = merge(CASES / "wiring_fingers.spice", target, "--wiring", str(folder))
    assert result.returncode != 0
    assert "via2_lowered" in result.stderr
    assert not target.exists()


def test_wiring_garbled_fails(tmp_path):
    print("merge_fingers: garbled resistor in a stepped extraction")
    result, target = wiring_merge(tmp_path, None, "metal1_raised")
    assert result.returncode != 0
    assert "metal1_raised" in result.stderr and "line 9" in result.stderr
    assert not target.exists()


def test_wiring_steps_garbled_fails(tmp_path):
    print("merge_fingers: steps file with a layer missing")
    folder = write_wiring(tmp_path / "wiring", (CASES / "wiring_network.spice").read_text())
    steps = folder / "steps.txt"
    steps.write_text(steps.read_text().replace("metal5 100 110 90\n", ""))
    result = merge(CASES / "wiring_fingers.spice", tmp_path / "merged.spice", "--wiring", str(folder))
    assert result.returncode != 0
    assert "no step for metal5" in result.stderr


def test_wiring_open_fails(tmp_path):
    print("merge_fingers: ground network with a finger cut off")
    network = (CASES / "wiring_network.spice").read_text().replace("VSS.t2 VSS.n2 5", "VSS.t2 VSS.n7 5")
    result, target = wiring_merge(tmp_path, network)
    assert result.returncode != 0
    assert "not connected" in result.stderr
    assert not target.exists()


def test_wiring_of_other_netlist_fails(tmp_path):
    print("merge_fingers: wiring of a net the netlist does not drive")
    network = (CASES / "wiring_network.spice").read_text().replace("DP", "DN")
    result, target = wiring_merge(tmp_path, network)
    assert result.returncode != 0
    assert "reaches no transistor" in result.stderr
    assert not target.exists()
