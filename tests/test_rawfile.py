# ----------------------------------------------------------------------------
# test_rawfile.py    Raw file reader on a real ngspice file
# ----------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

import rawfile

DECK = """rc step
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1n
.control
set filetype=binary
tran 10n 5u 0 10n
write rc.raw v(out) v(in)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc.raw"


def test_rc_step_has_its_time_constant(rc_raw):
    vectors = rawfile.read(rc_raw)
    time, out = vectors["time"], vectors["v(out)"]
    at_tau = np.interp(1e-6, time, out)
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(2e-6, time, out) == pytest.approx(1 - np.exp(-2), abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "none.raw")


def test_truncated_file_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_text_in_place_of_data_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0 0 1\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(garbled)


def test_wrong_variable_count_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes().replace(b"No. Variables: 3", b"No. Variables: 4")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)
