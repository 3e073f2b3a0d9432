"""Reader of ngspice raw files (binary or ASCII), failing loudly on any file it cannot read whole.

The project's own, on numpy only: spicelib 1.6.4's RawRead, tried on the cases of
tests/test_rawfile.py, raised on each (SpiceReadException, or a bare KeyError or ValueError for a
garbled header line or number) but read a NaN in binary data and trailing garbage without a word,
and it brings scipy, psutil and clipin: this reader stays.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """The file is not a whole, well-formed ngspice raw file."""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list[str]
    data: np.ndarray            # shape (points, variables); complex128 for complex plots
    units: list[str] = field(default_factory=list)

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        for i, n in enumerate(self.names):
            if n.lower() == key:
                return self.data[:, i]
        raise KeyError(f"no vector {name!r} in plot {self.plotname!r}; have {self.names}")


_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
                "dimensions", "command", "option", "offset")


def _read_line(buf: bytes, pos: int) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"truncated header at byte {pos}")
    try:
        return buf[pos:end].decode("ascii"), end + 1
    except UnicodeDecodeError as exc:
        raise RawFileError(f"garbled header at byte {pos}: {exc}") from None


def _parse_plot(buf: bytes, pos: int) -> tuple[Plot, int]:
    """One plot, checked against its header: variable count, point count, number format, byte
    length. Nothing is padded, skipped or guessed."""
    head: dict[str, str] = {}
    while True:
        line, pos = _read_line(buf, pos)
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        key_l = key.strip().lower()
        if not sep:
            raise RawFileError(f"garbled header line {line!r}")
        if key_l == "variables":
            break
        if key_l not in _HEADER_KEYS:
            raise RawFileError(f"unknown header line {line!r}")
        head[key_l] = value.strip()
    for need in ("plotname", "flags", "no. variables", "no. points"):
        if need not in head:
            raise RawFileError(f"header lacks {need!r}")
    try:
        nvar = int(head["no. variables"])
        npts = int(head["no. points"])
    except ValueError:
        raise RawFileError("garbled variable or point count") from None
    if nvar < 1 or npts < 0:
        raise RawFileError(f"impossible counts: {nvar} variables, {npts} points")
    names, units = [], []
    for k in range(nvar):
        line, pos = _read_line(buf, pos)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(k):
            raise RawFileError(f"garbled variable line {line!r} (expected index {k})")
        names.append(parts[1])
        units.append(parts[2])
    line, pos = _read_line(buf, pos)
    kind = line.strip().lower()
    is_complex = "complex" in head["flags"].lower()
    if kind == "binary:":
        width = 16 if is_complex else 8
        nbytes = npts * nvar * width
        if len(buf) - pos < nbytes:
            raise RawFileError(
                f"truncated data in plot {head['plotname']!r}: {len(buf) - pos} bytes of {nbytes}")
        raw = np.frombuffer(buf, dtype="<f8", count=npts * nvar * (2 if is_complex else 1), offset=pos)
        if is_complex:
            data = (raw[0::2] + 1j * raw[1::2]).reshape(npts, nvar)
        else:
            data = raw.reshape(npts, nvar).copy()
        pos += nbytes
    elif kind == "values:":
        data = np.empty((npts, nvar), dtype=complex if is_complex else float)
        for p in range(npts):
            for v in range(nvar):
                line, pos = _read_line(buf, pos)
                if v == 0 and p > 0 and not line.strip():
                    line, pos = _read_line(buf, pos)   # ngspice puts one empty line between points
                fields = line.split()
                if v == 0:
                    if len(fields) != 2 or fields[0] != str(p):
                        raise RawFileError(f"garbled value line {line!r} (point {p})")
                    text = fields[1]
                else:
                    if len(fields) != 1:
                        raise RawFileError(f"garbled value line {line!r} (point {p})")
                    text = fields[0]
                try:
                    if is_complex:
                        re_s, im_s = text.split(",")
                        data[p, v] = complex(float(re_s), float(im_s))
                    else:
                        data[p, v] = float(text)
                except ValueError:
                    raise RawFileError(f"number does not parse: {text!r}") from None
    else:
        raise RawFileError(f"expected 'Binary:' or 'Values:', found {line!r}")
    if not is_complex and not np.all(np.isfinite(data)):
        raise RawFileError(f"non-finite numbers in plot {head['plotname']!r}")
    return Plot(head.get("title", ""), head["plotname"], head["flags"], names, data, units), pos


def read_raw(path: str) -> list[Plot]:
    """Every plot of an ngspice raw file, in file order. Raises RawFileError on any defect."""
    with open(path, "rb") as fh:
        buf = fh.read()
    if not buf:
        raise RawFileError(f"{path}: empty file")
    plots, pos = [], 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        plot, pos = _parse_plot(buf, pos)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plot")
    return plots


def read_plot(path: str, plotname: str | None = None) -> Plot:
    """The single plot of a file, or the one whose Plotname starts with plotname."""
    plots = read_raw(path)
    if plotname is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: {len(plots)} plots, name the one wanted")
        return plots[0]
    hits = [p for p in plots if p.plotname.lower().startswith(plotname.lower())]
    if len(hits) != 1:
        raise RawFileError(f"{path}: {len(hits)} plots named {plotname!r}")
    return hits[0]
