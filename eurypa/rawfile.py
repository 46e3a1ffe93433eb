"""ngspice raw files"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eurypa.errors import MeasurementError

GROUND = ("0", "gnd")


class RawFileError(MeasurementError):
    """A raw file is missing or garbled, or lacks a vector that was asked for."""


@dataclass
class Plot:
    """One analysis: its vectors by lower-case name, the scale (time or frequency) first."""

    name: str
    vectors: dict = field(default_factory=dict)
    title: str = ""
    path: str = ""

    @property
    def is_complex(self):
        return any(np.iscomplexobj(values) for values in self.vectors.values())

    @property
    def scale(self):
        if not self.vectors:
            raise RawFileError(f"{self.path}: plot '{self.name}' holds no vectors")
        return self.vectors[next(iter(self.vectors))]

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"{self.path}: plot '{self.name}' has no vector {name.lower()}") from None

    def voltage(self, node):
        """v(node), or zeros for ground."""
        node = node.lower()
        if node in GROUND:
            return np.zeros(len(self.scale))
        return self[f"v({node})"]


def read(path):
    """Every plot of a raw file, binary or ASCII, in the order written."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from None

    # ignore trailing blank lines after the last plot
    end = len(data)
    while end and data[end - 1:end].isspace():
        end -= 1
    if not end:
        raise RawFileError(f"{path}: the file is empty")

    plots, position = [], 0
    while position < end:
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_plot(path, vector):
    """The one plot of a raw file that holds the named vector."""
    holding = [plot for plot in read(path) if vector in plot]
    if not holding:
        raise RawFileError(f"{path}: no plot holds the vector {vector.lower()}")
    if len(holding) > 1:
        raise RawFileError(f"{path}: {len(holding)} plots hold the vector {vector.lower()}, so the choice is ambiguous")
    return holding[0]


def write(path, plots):
    """Write plots as a binary raw file that ngspice and read() can load."""
    with open(path, "wb") as stream:
        for plot in plots:
            names = list(plot.vectors)
            columns = [np.asarray(plot.vectors[name]) for name in names]
            if not columns or len({len(column) for column in columns}) != 1:
                raise ValueError(f"{path}: plot '{plot.name}' needs vectors of one length")

            # write the header
            complex_valued = plot.is_complex
            lines = [f"Title: {plot.title or plot.name}", f"Plotname: {plot.name}",
                     f"Flags: {'complex' if complex_valued else 'real'}",
                     f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
            lines += [f"\t{index}\t{name}\t{_kind(name)}" for index, name in enumerate(names)]
            lines.append("Binary:")
            stream.write(("\n".join(lines) + "\n").encode("ascii"))

            # write the points, one row a point
            table = np.column_stack(columns).astype("<c16" if complex_valued else "<f8")
            stream.write(table.tobytes())


def _kind(name):
    if name in ("time", "frequency"):
        return name
    return {"v": "voltage", "i": "current", "s": "s-param"}.get(name[0], "notype")


def _read_plot(data, position, path):
    # read the header up to its data marker
    header, names, first = {}, [], True
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the header at byte {position} ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or first and key != "title":
            raise RawFileError(f"{path}: cannot parse the header line '{line[:60]}' at byte {position - len(line) - 1}")
        first = False
        if key in ("binary", "values"):
            break
        if key != "variables":
            header[key] = value.strip()
            continue

        # read one line a variable
        for index in range(_integer(header, "no. variables", path)):
            end = data.find(b"\n", position)
            words = data[position:end].decode("latin-1").split() if end >= 0 else []
            if len(words) < 3 or words[0] != str(index):
                raise RawFileError(f"{path}: cannot parse variable {index} of plot '{header.get('plotname')}'")
            names.append(words[1].lower())
            position = end + 1

    # check the header
    plotname = header.get("plotname", "")
    points = _integer(header, "no. points", path)
    if not names or len(names) != _integer(header, "no. variables", path):
        raise RawFileError(f"{path}: plot '{plotname}' lists no variables")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: plot '{plotname}' names a variable twice")
    flags = header.get("flags", "").lower().split()
    complex_valued = "complex" in flags
    if not complex_valued and "real" not in flags:
        raise RawFileError(f"{path}: plot '{plotname}' has flags '{header.get('flags', '')}', neither real nor complex")

    # read the values
    if key == "binary":
        table, position = _binary(data, position, points, len(names), complex_valued, path, plotname)
    else:
        table, position = _ascii(data, position, points, len(names), complex_valued, path, plotname)
    vectors = {name: table[:, index] for index, name in enumerate(names)}

    # give the scale real values, as ngspice stores frequency with a zero imaginary part
    if complex_valued:
        vectors[names[0]] = vectors[names[0]].real.copy()
    return Plot(plotname, vectors, header.get("title", ""), str(path)), position


def _binary(data, position, points, count, complex_valued, path, plotname):
    dtype = np.dtype("<c16" if complex_valued else "<f8")
    size = points * count * dtype.itemsize
    if len(data) - position < size:
        present = (len(data) - position) // (count * dtype.itemsize)
        raise RawFileError(f"{path}: plot '{plotname}' is truncated, {present} of {points} points present")
    table = np.frombuffer(data, dtype, points * count, position).reshape(points, count)
    return table, position + size


def _ascii(data, position, points, count, complex_valued, path, plotname):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    words = data[position:end].decode("latin-1").split()
    if len(words) != points * (count + 1):
        raise RawFileError(f"{path}: plot '{plotname}' holds {len(words)} values, not the {points * (count + 1)} of its header")
    try:
        rows = [words[point * (count + 1) + 1:(point + 1) * (count + 1)] for point in range(points)]
        if complex_valued:
            table = np.array([[complex(*map(float, word.split(","))) for word in row] for row in rows])
        else:
            table = np.array([[float(word) for word in row] for row in rows])
    except (TypeError, ValueError):
        raise RawFileError(f"{path}: plot '{plotname}' holds a value that is not a number") from None
    return table.reshape(points, count), end


def _integer(header, key, path):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: the header of plot '{header.get('plotname', '')}' has no valid '{key}'") from None
    if value < 0:
        raise RawFileError(f"{path}: the header gives a negative '{key}'")
    return value
