"""Reader for ngspice raw files, binary and ascii."""

import re
from pathlib import Path

import numpy as np

_SPACE = re.compile(rb"\s*")


class RawError(Exception):
    pass


class MissingVector(RawError, KeyError):
    def __str__(self):
        return str(self.args[0])


class Raw:
    """One real-valued plot: vectors by name, the first one being the scale."""

    def __init__(self, path, plotname, names, data):
        self.path = Path(path)
        self.plotname = plotname
        self.names = list(names)
        self.data = data
        self._index = {name.lower(): i for i, name in enumerate(self.names)}

    @property
    def scale(self):
        return self.data[0]

    def __len__(self):
        return self.data.shape[1]

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        index = self._find(name)
        if index is None:
            raise MissingVector(f"{self.path}: no vector {name!r} in plot {self.plotname!r}, "
                                f"it has {', '.join(self.names)}")
        return self.data[index]

    def _find(self, name):
        key = name.strip().lower()
        aliases = [key]
        wrapped = re.fullmatch(r"([vi])\((.+)\)", key)
        if wrapped and wrapped.group(1) == "v":
            aliases.append(wrapped.group(2))
        elif wrapped:
            aliases.append(wrapped.group(2) + "#branch")
        elif key.endswith("#branch"):
            aliases.append(f"i({key[:-len('#branch')]})")
        else:
            aliases.append(f"v({key})")
        for alias in aliases:
            if alias in self._index:
                return self._index[alias]
        return None


def read_raw(path):
    """Read an ngspice raw file and return its last plot."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: raw file not found") from None
    except OSError as err:
        raise RawError(f"{path}: cannot read raw file ({err.strerror})") from None
    if not blob.strip():
        raise RawError(f"{path}: raw file is empty")

    plot = None
    pos = 0
    while pos < len(blob):
        plot, pos = _read_plot(path, blob, pos)
        pos = _SPACE.match(blob, pos).end()
    return plot


def _read_plot(path, blob, pos):
    header = {}
    names = []
    data_kind = None

    # header lines up to Binary: or Values:
    while pos < len(blob) and data_kind is None:
        end = blob.find(b"\n", pos)
        if end < 0:
            end = len(blob)
        line = blob[pos:end].decode("latin-1").strip()
        pos = end + 1
        if not line:
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{path}: garbled header line {line[:60]!r}")
        if key in ("binary", "values"):
            data_kind = key
        elif key == "variables":
            count = _count(path, header, "no. variables")
            names, pos = _read_variables(path, blob, pos, count)
        else:
            header[key] = value.strip()
    if data_kind is None:
        raise RawError(f"{path}: header has no 'Binary:' or 'Values:' line")

    # header checks
    plotname = header.get("plotname", "")
    nvars = _count(path, header, "no. variables")
    npoints = _count(path, header, "no. points")
    if not names:
        raise RawError(f"{path}: header of plot {plotname!r} has no variables block")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data in plot {plotname!r} is not supported")
    if npoints == 0:
        raise RawError(f"{path}: plot {plotname!r} has no points")

    if data_kind == "binary":
        data, pos = _binary_values(path, blob, pos, nvars, npoints, plotname)
    else:
        data, pos = _ascii_values(path, blob, pos, nvars, npoints, plotname)
    return Raw(path, plotname, names, data), pos


def _count(path, header, key):
    if key not in header:
        raise RawError(f"{path}: header has no '{key.title()}' line")
    try:
        count = int(header[key])
    except ValueError:
        raise RawError(f"{path}: '{key.title()}' is not a number: {header[key]!r}") from None
    if count < 0 or (key == "no. variables" and count == 0):
        raise RawError(f"{path}: '{key.title()}' of {count} is not usable")
    return count


def _read_variables(path, blob, pos, count):
    names = []
    for number in range(count):
        end = blob.find(b"\n", pos)
        if end < 0:
            end = len(blob)
        fields = blob[pos:end].decode("latin-1").split()
        pos = end + 1
        if len(fields) < 2 or fields[0] != str(number):
            raise RawError(f"{path}: garbled variables block at variable {number} "
                           f"(line {' '.join(fields)!r})")
        names.append(fields[1])
    return names, pos


def _binary_values(path, blob, pos, nvars, npoints, plotname):
    size = nvars * npoints * 8
    chunk = blob[pos:pos + size]
    if len(chunk) < size:
        have = len(chunk) // (nvars * 8)
        raise RawError(f"{path}: truncated data, {have} of {npoints} points in plot {plotname!r}")
    data = np.frombuffer(chunk, dtype="<f8").reshape(npoints, nvars).T.copy()
    return data, pos + size


def _ascii_values(path, blob, pos, nvars, npoints, plotname):
    end = blob.find(b"\nTitle:", pos)
    if end < 0:
        end = len(blob)
    section = blob[pos:end]
    if b"," in section:
        raise RawError(f"{path}: complex data in plot {plotname!r} is not supported")

    width = nvars + 1
    tokens = section.split()
    if len(tokens) < width * npoints:
        have = len(tokens) // width
        raise RawError(f"{path}: truncated data, {have} of {npoints} points in plot {plotname!r}")
    if len(tokens) > width * npoints:
        raise RawError(f"{path}: more values than the {npoints} points declared in plot {plotname!r}")

    try:
        table = np.array(tokens).astype(float).reshape(npoints, width)
    except ValueError:
        bad = next(token for token in tokens if not _is_number(token))
        raise RawError(f"{path}: non-numeric value {bad.decode('latin-1')!r} "
                       f"in plot {plotname!r}") from None
    if not np.array_equal(table[:, 0], np.arange(npoints)):
        raise RawError(f"{path}: point numbers out of order in plot {plotname!r}")
    return table[:, 1:].T.copy(), end


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
