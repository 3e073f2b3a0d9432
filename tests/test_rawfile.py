"""The raw-file reader: a real ngspice file reads back; truncated and garbled files fail."""
import shutil
import subprocess

import numpy as np
import pytest

from pufcyc.rawfile import RawFileError, read_plot, read_raw

DECK = """rc for the raw reader test
v1 in 0 pulse(0 1 1n 0.1n 0.1n 1 2)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
{filetype}
tran 10p 5n
write {path} v(in) v(out)
.endc
.end
"""


def make_raw(tmp_path, filetype):
    """Writes a raw file by running ngspice; ngspice missing is a failure, not a skip."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: the raw-file tests cannot run"
    raw = tmp_path / f"rc_{filetype}.raw"
    deck = tmp_path / f"rc_{filetype}.sp"
    deck.write_text(DECK.format(path=raw, filetype=f"set filetype={filetype}"))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    assert raw.exists()
    return raw


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_real_file_reads(tmp_path, filetype):
    plot = read_plot(str(make_raw(tmp_path, filetype)))
    t, vout = plot["time"], plot["v(out)"]
    assert t[0] == 0 and t[-1] == pytest.approx(5e-9)
    # RC of 1 ns: 1 - exp(-3) at 4 ns (the step starts at 1 ns and rises in 0.1 ns).
    assert np.interp(4.05e-9, t, vout) == pytest.approx(1 - np.exp(-3), abs=0.01)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
@pytest.mark.parametrize("cut", [0.5, 0.97])
def test_truncated_fails(tmp_path, filetype, cut):
    raw = make_raw(tmp_path, filetype)
    data = raw.read_bytes()
    raw.write_bytes(data[: int(len(data) * cut)])
    with pytest.raises(RawFileError):
        read_raw(str(raw))


def test_truncated_mid_header_fails(tmp_path):
    raw = make_raw(tmp_path, "binary")
    data = raw.read_bytes()
    raw.write_bytes(data[: data.find(b"Variables:") + 12])
    with pytest.raises(RawFileError):
        read_raw(str(raw))


@pytest.mark.parametrize("old,new", [
    (b"No. Points:", b"No. Pints: "),          # unknown header line
    (b"No. Variables: 3", b"No. Variables: x"),  # count that does not parse
    (b"Binary:", b"Bimary:"),                    # data marker
])
def test_garbled_header_fails(tmp_path, old, new):
    raw = make_raw(tmp_path, "binary")
    data = raw.read_bytes()
    assert old in data
    raw.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(str(raw))


def test_garbled_ascii_value_fails(tmp_path):
    raw = make_raw(tmp_path, "ascii")
    text = raw.read_text()
    head, _, values = text.partition("Values:\n")
    lines = values.splitlines()
    lines[5] = "\tnot-a-number"
    raw.write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    with pytest.raises(RawFileError):
        read_raw(str(raw))


def test_more_points_claimed_fails(tmp_path):
    """A header that claims more points than the file holds is a truncated file."""
    raw = make_raw(tmp_path, "binary")
    data = raw.read_bytes()
    start = data.find(b"No. Points:")
    end = data.find(b"\n", start)
    n = int(data[start + 11:end])
    raw.write_bytes(data[:start] + f"No. Points: {n + 1}".encode() + data[end:])
    with pytest.raises(RawFileError):
        read_raw(str(raw))


def test_empty_file_fails(tmp_path):
    raw = tmp_path / "empty.raw"
    raw.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(str(raw))
