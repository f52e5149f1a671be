# ----------------------------------------------------------------------------
# test_ngspice_session.py    Raw files, log checks and a paused run
# ----------------------------------------------------------------------------
import struct

import pytest

import rawfile
from ngspice_session import BenchError, Session, check_log, read_vectors


def write_raw(path, names, table):
    """A binary raw file as ngspice writes it, with time first."""
    header = ["Title: session test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in table)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


# ---------------------------------------------------------------- raw files

def test_raw_file_with_every_vector_is_read(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["time", "v(tkp)", "v(tkn)"], [(0, 0.6, 0.6), (1e-12, 0.61, 0.59), (2e-12, 0.62, 0.58)])
    vectors = read_vectors(path, ["v(tkp)", "v(tkn)"])
    assert vectors["v(tkp)"] == pytest.approx([0.6, 0.61, 0.62])
    assert vectors["v(tkn)"] == pytest.approx([0.6, 0.59, 0.58])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        read_vectors(tmp_path / "none.raw", ["v(tkp)"])


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(tkp)"], [(0, 0.6), (1e-12, 0.61), (2e-12, 0.62)])
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(rawfile.RawFileError):
        read_vectors(path, ["v(tkp)"])
    path.write_bytes(b"Title: nothing here\n")
    with pytest.raises(rawfile.RawFileError):
        read_vectors(path, ["v(tkp)"])


def test_raw_file_without_a_vector_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(tkp)"], [(0, 0.6), (1e-12, 0.61)])
    with pytest.raises(BenchError):
        read_vectors(path, ["v(tkp)", "v(vctrl)"])


# ---------------------------------------------------------------- logs

def test_clean_log_passes():
    check_log("deck", "Circuit: rc\nNo. of Data Rows : 12\n", 0)


@pytest.mark.parametrize("line", ["Error: no such vector v(xsspd.hold)", "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: no writable vector", "ERROR - unknown subckt: x1 sspd"])
def test_error_line_fails(line):
    with pytest.raises(BenchError):
        check_log("deck", f"Circuit: rc\n{line}\n", 0)


def test_nonzero_status_fails():
    with pytest.raises(BenchError):
        check_log("deck", "Circuit: rc\n", 1)


# ---------------------------------------------------------------- paused run

DECK = """* rc step
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.end
"""


def test_paused_run_reads_an_rc_step(tmp_path):
    session = Session({"dir": tmp_path}, "rc", DECK, ["v(out)"])
    try:
        session.run_to(1e-9, 5e-9, 10e-12)
        first = session.vectors()
        session.run_to(3e-9, 5e-9, 10e-12)
        second = session.vectors()
    except BaseException:
        session.abort()
        raise
    assert session.close() == 0
    assert session.cpu is not None and 0 <= session.cpu < 60
    assert first["time"][-1] == pytest.approx(1e-9, abs=20e-12)
    assert first["v(out)"][-1] == pytest.approx(1 - 2.718281828 ** -1, abs=0.02)
    assert second["time"][-1] == pytest.approx(3e-9, abs=20e-12)
    assert second["v(out)"][-1] == pytest.approx(1 - 2.718281828 ** -3, abs=0.02)


def test_run_past_its_stop_fails(tmp_path):
    session = Session({"dir": tmp_path}, "rc", DECK, ["v(out)"])
    try:
        with pytest.raises(BenchError):
            session.run_to(6e-9, 5e-9, 10e-12)
    finally:
        session.abort()


def test_aborted_session_keeps_its_cpu_and_status(tmp_path):
    session = Session({"dir": tmp_path}, "rc", DECK, ["v(out)"])
    session.abort()
    assert session.process.returncode != 0
    assert session.cpu is not None and session.cpu >= 0
    session.abort()
