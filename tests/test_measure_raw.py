# Raw file reading

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, time_axis, write_folder, write_raw
from measure import MeasureError, raw


def columns(points=50):
    time = np.linspace(0, 1e-9, points)
    return {"time": time, "v(rfout_p)": np.sin(time * 1e9), "i(vdda)": -0.02 + 0 * time,
            "xdut.dp": 1.8 + 0 * time, "vddd#branch": -1e-3 + 0 * time}


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_round_trip(tmp_path, binary):
    print(f"raw: write and read back, binary {binary}")
    given = columns()
    write_raw(tmp_path / "waves.raw", given, binary)
    waves = raw.read(tmp_path / "waves.raw")

    # ascii holds 16 significant digits, as ngspice writes them
    def same(read, written):
        return np.allclose(read, written, rtol=1e-14, atol=0) if not binary else np.array_equal(read, written)

    assert same(waves.time, given["time"])
    assert same(waves.voltage("RFOUT_P"), given["v(rfout_p)"])
    assert same(waves.current("vdda"), given["i(vdda)"])
    assert same(waves.voltage("xdut.dp"), given["xdut.dp"])
    assert same(waves.current("vddd"), given["vddd#branch"])
    assert not waves.voltage("0").any() and not waves.voltage("gnd").any()


def test_unknown_vector_fails(tmp_path):
    print("raw: a node that was not saved must fail")
    write_raw(tmp_path / "waves.raw", columns())
    waves = raw.read(tmp_path / "waves.raw")
    with pytest.raises(MeasureError, match="no voltage of node rfout_n"):
        waves.voltage("rfout_n")
    with pytest.raises(MeasureError, match="no branch current of source vdd"):
        waves.current("vdd")


def test_missing_file_fails(tmp_path):
    print("raw: missing file")
    with pytest.raises(MeasureError, match="missing"):
        raw.read(tmp_path / "waves.raw")


def test_truncated_binary_fails(tmp_path):
    print("raw: binary file cut short")
    path = tmp_path / "waves.raw"
    write_raw(path, columns())
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasureError, match="truncated"):
        raw.read(path)


def test_binary_cut_in_header_fails(tmp_path):
    print("raw: binary file cut inside its header")
    path = tmp_path / "waves.raw"
    write_raw(path, columns())
    path.write_bytes(path.read_bytes()[:150])
    with pytest.raises(MeasureError, match="cut off|garbled"):
        raw.read(path)


def test_truncated_ascii_fails(tmp_path):
    print("raw: ascii file cut short")
    path = tmp_path / "waves.raw"
    write_raw(path, columns(), binary=False)
    path.write_text(path.read_text()[:-300])
    with pytest.raises(MeasureError, match="truncated"):
        raw.read(path)


def test_garbled_ascii_value_fails(tmp_path):
    print("raw: ascii value garbled")
    path = tmp_path / "waves.raw"
    write_raw(path, columns(), binary=False)
    lines = path.read_text().split("\n")
    target = next(index for index, line in enumerate(lines) if line.startswith(" 20\t"))
    lines[target + 2] = "\t1.2x3e-01"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="garbled value"):
        raw.read(path)


def test_garbled_header_fails(tmp_path):
    print("raw: point count garbled")
    path = tmp_path / "waves.raw"
    write_raw(path, columns())
    path.write_bytes(path.read_bytes().replace(b"No. Points: 50", b"No. Points: 5O"))
    with pytest.raises(MeasureError, match="No. Points|no. points"):
        raw.read(path)


def test_extra_bytes_fail(tmp_path):
    print("raw: binary data longer than announced")
    path = tmp_path / "waves.raw"
    write_raw(path, columns())
    path.write_bytes(path.read_bytes() + b"\x13" * 24)
    with pytest.raises(MeasureError, match="after its data"):
        raw.read(path)


def test_random_bytes_fail(tmp_path):
    print("raw: random bytes")
    path = tmp_path / "waves.raw"
    path.write_bytes(np.random.default_rng(3).bytes(4000))
    with pytest.raises(MeasureError):
        raw.read(path)


def test_not_a_number_fails(tmp_path):
    print("raw: a NaN in the data")
    given = columns()
    given["v(rfout_p)"][7] = np.nan
    write_raw(tmp_path / "waves.raw", given)
    with pytest.raises(MeasureError, match="not a number at point 7"):
        raw.read(tmp_path / "waves.raw")


def test_time_backwards_fails(tmp_path):
    print("raw: time running backwards")
    given = columns()
    given["time"][10] = given["time"][8]
    write_raw(tmp_path / "waves.raw", given)
    with pytest.raises(MeasureError, match="backwards at point 10"):
        raw.read(tmp_path / "waves.raw")


def test_repeated_time_point_is_dropped(tmp_path):
    print("raw: a repeated time point keeps the later value")
    given = columns()
    given["time"][10] = given["time"][9]
    write_raw(tmp_path / "waves.raw", given)
    waves = raw.read(tmp_path / "waves.raw")
    assert len(waves.time) == 49
    assert waves.voltage("rfout_p")[9] == given["v(rfout_p)"][10]


def test_ac_plot_fails(tmp_path):
    print("raw: a plot that is not a transient")
    path = tmp_path / "waves.raw"
    write_raw(path, columns())
    path.write_bytes(path.read_bytes().replace(b"Transient Analysis", b"AC Analysis"))
    with pytest.raises(MeasureError, match="not a transient"):
        raw.read(path)


def test_command_exits_nonzero_on_truncated_file(tmp_path):
    print("raw: python3 -m measure drive on a truncated file exits non-zero and prints no figure")
    time = time_axis(40e-9)
    folder = write_folder(tmp_path, {"time": time, "v(rfout_p)": np.sin(time * 1e10),
                                     "v(rfout_n)": -np.sin(time * 1e10)})
    path = folder / "waves.raw"
    path.write_bytes(path.read_bytes()[:-8])
    done = subprocess.run([sys.executable, "-m", "measure", "drive"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDD": "1.8",
                               "PATH": "/usr/bin:/bin", "OPENBLAS_NUM_THREADS": "1"})
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "truncated" in done.stderr
    assert " = " not in done.stdout


def test_command_exits_nonzero_without_run_folder(tmp_path):
    print("raw: python3 -m measure burst on a missing folder")
    done = subprocess.run([sys.executable, "-m", "measure", "burst"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path / "absent"), "PATH": "/usr/bin:/bin",
                               "OPENBLAS_NUM_THREADS": "1"})
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "missing" in done.stderr
