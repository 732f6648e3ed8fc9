# =============================================================================
# raw.py    reader for ngspice ASCII raw files
# =============================================================================

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, source, title, plotname, flags, names, values):
        self.source = source
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.values = values

    @property
    def scale(self):
        return self.values[0]

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        index = self._find(name)
        if index is None:
            raise RawError(f"{self.source}: no vector '{name}' in plot "
                           f"'{self.plotname}' (has {', '.join(self.names)})")
        return self.values[index]

    def _find(self, name):
        # ngspice writes a node as v(name) and a let vector of current type
        # as i(name), so a bare name also matches those two spellings.
        lowered = [known.lower() for known in self.names]
        wanted = name.lower()
        for candidate in (wanted, f"v({wanted})", f"i({wanted})"):
            if candidate in lowered:
                return lowered.index(candidate)
        return None


class Raw:
    def __init__(self, path, plots):
        self.path = path
        self.plots = plots

    def plot(self, plotname):
        matches = [plot for plot in self.plots if plot.plotname.lower() == plotname.lower()]
        if len(matches) != 1:
            raise RawError(f"{self.path}: {len(matches)} plots named '{plotname}'")
        return matches[0]

    @property
    def only(self):
        # A file appended to by an earlier run holds several plots, and the
        # first of them would be stale, so a bare access demands exactly one.
        if len(self.plots) != 1:
            raise RawError(f"{self.path}: holds {len(self.plots)} plots, expected one")
        return self.plots[0]

    @property
    def names(self):
        return self.only.names

    @property
    def scale(self):
        return self.only.scale

    @property
    def plotname(self):
        return self.only.plotname

    def __contains__(self, name):
        return name in self.only

    def __getitem__(self, name):
        return self.only[name]

    def finite(self, name):
        values = np.asarray(self[name], dtype=float)
        if not np.all(np.isfinite(values)):
            raise RawError(f"{self.path}: vector '{name}' holds NaN or infinite values")
        return values


def read_raw(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("latin-1")
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    lines = text.splitlines()

    plots = []
    position = _skip_blank(lines, 0)
    while position < len(lines):
        plot, position = _read_plot(lines, position, path)
        plots.append(plot)
        position = _skip_blank(lines, position)
        if position < len(lines) and not lines[position].strip().lower().startswith("title:"):
            raise RawError(f"{path}, line {position + 1}: data after the last of "
                           f"the {len(plot.scale)} points declared")
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return Raw(path, plots)


def _skip_blank(lines, position):
    while position < len(lines) and not lines[position].strip():
        position += 1
    return position


def _next_line(lines, position, path, what):
    position = _skip_blank(lines, position)
    if position >= len(lines):
        raise RawError(f"{path}: file ends before {what}")
    return lines[position].strip(), position + 1


def _read_plot(lines, position, path):

    # header
    header = {}
    while True:
        line, position = _next_line(lines, position, path, "'Variables:'")
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{path}, line {position}: not a header line: {line!r}")
        if key == "variables":
            break
        if key in ("values", "binary"):
            raise RawError(f"{path}, line {position}: '{key.title()}:' before 'Variables:'")
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawError(f"{path}: header lacks '{key.title()}:'")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawError(f"{path}: bad variable or point count in header") from None
    if count < 1 or points < 1:
        raise RawError(f"{path}: header declares {count} variables and {points} points")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawError(f"{path}: unknown flags '{header['flags']}'")

    # variables
    names = []
    for index in range(count):
        line, position = _next_line(lines, position, path, f"variable {index}")
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(index):
            raise RawError(f"{path}, line {position}: expected variable {index}, got {line!r}")
        names.append(fields[1])

    line, position = _next_line(lines, position, path, "'Values:'")
    if line.lower().startswith("binary:"):
        raise RawError(f"{path}: binary raw file, write it with 'set filetype=ascii'")
    if line.lower() != "values:":
        raise RawError(f"{path}, line {position}: expected 'Values:', got {line!r}")

    # values
    data = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            where = f"point {point} of {points}"
            line, position = _next_line(lines, position, path, where)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{path}, line {position}: expected '{point} value' "
                                   f"to open {where}, got {line!r}")
                token = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{path}, line {position}: expected one value "
                                   f"in {where}, got {line!r}")
                token = fields[0]
            data[point, index] = _number(token, is_complex, path, position)

    values = [data[:, index].copy() for index in range(count)]
    if is_complex and not np.any(values[0].imag):
        values[0] = values[0].real
    return Plot(path, header.get("title", ""), header["plotname"], flags, names, values), position


def _number(token, is_complex, path, position):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawError(f"{path}, line {position}: bad number {token!r}") from None
