# Finger merge of the extracted output stage

import subprocess
import sys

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


def gate_merge(tmp_path, network, *options):
    target = tmp_path / "merged.spice"
    result = merge(CASES / "gate_fingers.spice", target, "--gate-network", str(network), *options)
    return result, target


def test_gate_resistance_of_known_network(tmp_path):
    print("merge_fingers: gate network with a known answer")
    result, target = gate_merge(tmp_path, CASES / "gate_network.spice")
    assert result.returncode == 0
    found = resistors(target)

    # 1 A through 2 ohm, 0.5 A through each 4 ohm branch, 0.25 A through the 3 ohm end of the split finger
    wire, _, inner, value = found["Rwire_G"]
    assert (wire, inner) == ("Rwire_G", "G_wiring")
    assert abs(float(value) - 4.1875) < 0.01

    # the gate net of a capacitor plate is measured from the plate
    assert abs(float(found["Rwire_B"][3]) - 1.0) < 0.01

    # two fingers of 5 um by 0.15 um, both ends contacted: 48.2 * (5 / 12 + 0.11 / 2) / 0.15 / 2
    assert found["RX0_gate"][1:3] == ["G_wiring", "X0_gate"]
    assert abs(float(found["RX0_gate"][3]) - 75.78) < 0.1
    assert devices(target)["X0"].startswith("X0 D X0_gate mid VSS ")


def test_gate_resistance_one_end(tmp_path):
    print("merge_fingers: fingers contacted at one end")
    result, target = gate_merge(tmp_path, CASES / "gate_network.spice", "--gate-ends", "1")
    assert result.returncode == 0

    # 48.2 * (5 / 3 + 0.11) / 0.15 / 2
    assert abs(float(resistors(target)["RX2_gate"][3]) - 285.5) < 0.5


def test_gate_network_missing_fails(tmp_path):
    print("merge_fingers: missing gate network")
    result, target = gate_merge(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert not target.exists()


def test_gate_network_garbled_fails(tmp_path):
    print("merge_fingers: garbled gate network")
    network = tmp_path / "garbled.spice"
    network.write_text((CASES / "gate_network.spice").read_text().replace("R1 G.n0 G.n1 4", "R1 G.n0 G.n1 4x"))
    result, target = gate_merge(tmp_path, network)
    assert result.returncode != 0
    assert "line 9" in result.stderr
    assert not target.exists()


def test_gate_network_open_fails(tmp_path):
    print("merge_fingers: gate network with a branch cut off")
    network = tmp_path / "open.spice"
    network.write_text((CASES / "gate_network.spice").read_text().replace("R1 G.n0 G.n1", "R1 G.n9 G.n1"))
    result, target = gate_merge(tmp_path, network)
    assert result.returncode != 0
    assert "not connected" in result.stderr
    assert not target.exists()


def test_gate_network_of_other_netlist_fails(tmp_path):
    print("merge_fingers: gate network of another netlist")
    network = tmp_path / "other.spice"
    network.write_text((CASES / "gate_network.spice").read_text().replace("B.", "Q."))
    result, target = gate_merge(tmp_path, network)
    assert result.returncode != 0
    assert "drives no transistor" in result.stderr
    assert not target.exists()
