import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    name: str
    title: str
    names: list[str]
    data: dict[str, np.ndarray] = field(repr=False)
    complex: bool = False

    def __getitem__(self, name):
        key = name.lower()
        if key in self.data:
            return self.data[key]
        # ngspice writes the integrated noise as v(onoise_total)
        if f"v({key})" in self.data:
            return self.data[f"v({key})"]
        raise KeyError(f"plot '{self.name}' has no variable '{name}' (has {', '.join(self.names)})")

    @property
    def scale(self):
        return self.data[self.names[0]]


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ASCII.

    Variable names are lower-cased. A complex scale with zero imaginary part
    (the AC frequency) is returned as a real array.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: raw file not found")
    content = path.read_bytes()

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(content, position, path)
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path}: file is empty")
    return plots


def _read_plot(content, position, path):
    header, position, kind = _read_header(content, position, path)
    points = header["points"]
    names = header["names"]
    is_complex = header["complex"]

    if kind == "binary":
        width = 2 if is_complex else 1
        count = points * len(names) * width
        end = position + 8 * count
        if end > len(content):
            found = (len(content) - position) // (8 * width * len(names))
            raise RawFileError(
                f"{path}: plot '{header['plotname']}' is truncated, the header gives "
                f"{points} points but the binary block holds only {found} complete points")
        values = np.frombuffer(content, dtype="<f8", count=count, offset=position)
        values = values.reshape(points, len(names) * width)
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        position = end
    else:
        values, position = _read_ascii_values(content, position, header, path)

    data = {}
    for index, name in enumerate(names):
        column = np.array(values[:, index])
        if index == 0 and is_complex and not np.any(column.imag):
            column = column.real.copy()
        data[name] = column

    plot = Plot(header["plotname"], header["title"], names, data, is_complex)
    return plot, position


# HEADER
def _read_header(content, position, path):
    header = {"title": "", "plotname": None, "complex": False,
              "variables": None, "points": None, "names": []}
    while content[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1

    first = True
    while True:
        newline = content.find(b"\n", position)
        if newline < 0:
            raise RawFileError(f"{path}: header ends before 'Binary:' or 'Values:'")
        try:
            line = content[position:newline].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: unreadable bytes in header at offset {position}") from None
        position = newline + 1

        if first and not line.startswith("Title:"):
            raise RawFileError(f"{path}: expected 'Title:' at offset {position - len(line) - 1}, "
                               f"found {line[:40]!r}")
        first = False

        key, _, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if key == "title":
            header["title"] = value
        elif key == "plotname":
            header["plotname"] = value
        elif key == "flags":
            header["complex"] = "complex" in value.lower().split()
        elif key == "no. variables":
            header["variables"] = _count(value, "No. Variables", path)
        elif key == "no. points":
            header["points"] = _count(value, "No. Points", path)
        elif key == "variables":
            position = _read_variables(content, position, value, header, path)
        elif key in ("binary", "values"):
            _check_header(header, path)
            return header, position, "binary" if key == "binary" else "ascii"


def _count(text, label, path):
    if not re.fullmatch(r"\d+", text):
        raise RawFileError(f"{path}: '{label}' is not a count: {text!r}")
    return int(text)


def _read_variables(content, position, rest, header, path):
    if header["variables"] is None:
        raise RawFileError(f"{path}: 'Variables:' comes before 'No. Variables'")
    lines = [rest] if rest else []
    while len(lines) < header["variables"]:
        newline = content.find(b"\n", position)
        if newline < 0:
            raise RawFileError(f"{path}: variable list is cut short")
        try:
            lines.append(content[position:newline].decode("ascii"))
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: unreadable bytes in the variable list") from None
        position = newline + 1

    # Names may hold spaces (rppd's "nr1_body thermal noise"), so split on tabs.
    for expected, line in enumerate(lines):
        fields = line.strip().split("\t") if "\t" in line.strip() else line.split()
        if len(fields) < 3 or fields[0].strip() != str(expected):
            raise RawFileError(f"{path}: bad variable line {expected}: {line.strip()!r}")
        header["names"].append(fields[1].strip().lower())
    return position


def _check_header(header, path):
    for key, label in (("plotname", "Plotname"), ("variables", "No. Variables"),
                       ("points", "No. Points")):
        if header[key] is None:
            raise RawFileError(f"{path}: header has no '{label}' line")
    if len(header["names"]) != header["variables"] or not header["names"]:
        raise RawFileError(f"{path}: header lists {len(header['names'])} variables, "
                           f"'No. Variables' gives {header['variables']}")
    if header["points"] == 0:
        raise RawFileError(f"{path}: plot '{header['plotname']}' has no points")
    # PSP devices list their flicker noise twice; later copies are kept as NAME#2, NAME#3
    seen = {}
    for index, name in enumerate(header["names"]):
        seen[name] = seen.get(name, 0) + 1
        if seen[name] > 1:
            header["names"][index] = f"{name}#{seen[name]}"


# ASCII VALUES
def _read_ascii_values(content, position, header, path):
    match = re.compile(rb"^Title:", re.MULTILINE).search(content, position)
    end = match.start() if match else len(content)
    tokens = content[position:end].split()

    points = header["points"]
    width = len(header["names"]) + 1
    plotname = header["plotname"]
    if len(tokens) < points * width:
        raise RawFileError(f"{path}: plot '{plotname}' is truncated, the header gives "
                           f"{points} points but the values hold only {len(tokens) // width} complete points")
    if len(tokens) > points * width:
        raise RawFileError(f"{path}: plot '{plotname}' has more values than its "
                           f"{points} points")

    dtype = complex if header["complex"] else float
    values = np.empty((points, width - 1), dtype=dtype)
    try:
        for point in range(points):
            row = tokens[point * width:(point + 1) * width]
            if int(row[0]) != point:
                raise RawFileError(f"{path}: plot '{plotname}' point {point} is numbered {int(row[0])}")
            for index, token in enumerate(row[1:]):
                if header["complex"]:
                    real, imaginary = token.split(b",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(token)
    except ValueError as error:
        if isinstance(error, RawFileError):
            raise
        raise RawFileError(f"{path}: plot '{plotname}' has an unreadable value near point "
                           f"{point}: {error}") from None
    return values, end
