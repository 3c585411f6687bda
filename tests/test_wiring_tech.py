# Stepped Magic technologies for the wiring extraction

import subprocess
import sys

from conftest import CASES, ROOT

SCRIPT = ROOT / "layout" / "wiring_tech.py"


def write(source, folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(folder)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def value(text, key, block):
    """Value of the line that starts with key in the block after the variants line given."""
    lines = text.splitlines()
    start = lines.index(block)
    for line in lines[start + 1:]:
        if line.strip().startswith("variants"):
            break
        if line.split()[:len(key.split())] == key.split():
            return int(line.split()[len(key.split())])
    raise AssertionError(f"no {key} after {block}")


def test_each_layer_stepped_in_the_typical_block(tmp_path):
    print("wiring_tech: licon and metal 5 raised and lowered by 10%, the high style untouched")
    result = write(CASES / "wiring.tech", tmp_path)
    assert result.returncode == 0
    typical, high = "variants (),(orig),(si)", "variants (hrhc),(hrlc)"
    raised = (tmp_path / "licon_raised.tech").read_text()
    assert value(raised, "contact pc,xpc", typical) == 167200
    assert value(raised, "contact pc,xpc", high) == 252000
    assert value(raised, "contact mcon", typical) == 9300
    lowered = (tmp_path / "metal5_lowered.tech").read_text()
    assert value(lowered, "resist (allm5)/metal5", typical) == 26
    steps = (tmp_path / "steps.txt").read_text().splitlines()
    assert "licon 152000 167200 136800" in steps
    assert "metal5 29 32 26" in steps
    assert len(list(tmp_path.glob("*.tech"))) == 26


def test_missing_layer_fails(tmp_path):
    print("wiring_tech: a technology without the via4 line")
    source = tmp_path / "short.tech"
    source.write_text((CASES / "wiring.tech").read_text().replace(" contact via4", " contact nothing"))
    result = write(source, tmp_path / "out")
    assert result.returncode != 0
    assert "contact via4" in result.stderr
    assert not (tmp_path / "out" / "steps.txt").exists()


def test_garbled_value_fails(tmp_path):
    print("wiring_tech: a layer value that is not a whole number")
    source = tmp_path / "garbled.tech"
    source.write_text((CASES / "wiring.tech").read_text().replace("12800", "12.8k", 1))
    result = write(source, tmp_path / "out")
    assert result.returncode != 0
    assert "no whole value" in result.stderr
