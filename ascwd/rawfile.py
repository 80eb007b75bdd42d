"""ngspice raw file reader"""

from pathlib import Path

import numpy as np


HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points", "dimensions", "option", "offset"}
FLAG_WORDS = {"padded", "unpadded", "forward", "log"}


class RawFileError(ValueError):
    pass


def read(path):
    """The one plot of a raw file, as {name: array} in the file's order."""
    plots = read_plots(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: holds {len(plots)} plots, expected one")
    return plots[0][1]


def read_plots(path):
    """Every plot of a raw file, as a list of (plot name, {name: array})."""
    plots = []
    for header, columns in parse(path):
        if len(set(header["names"])) != len(header["names"]):
            raise RawFileError(f"{path}: a variable name appears twice")
        plots.append((header["plotname"], dict(zip(header["names"], columns))))
    return plots


def read_columns(path):
    """The one plot of a raw file as a list of (name, array), in which a name may appear twice.

    ngspice names some noise contributions of a device alike, so a noise plot can hold the same name
    twice."""
    plots = parse(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: holds {len(plots)} plots, expected one")
    header, columns = plots[0]
    return list(zip(header["names"], columns))


def parse(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (it does not start with 'Title:')")

    plots, position = [], 0
    while position < len(data):
        header, position = read_header(data, position, path)
        if header["format"] == "binary":
            columns, position = read_binary(data, position, header, path)
        else:
            columns, position = read_ascii(data, position, header, path)
        plots.append((header, columns))
    return plots


def find(variables, name):
    """The vector called name, ignoring case, where a bare node name also finds v(node)."""
    wanted = name.lower()
    for key in (wanted, f"v({wanted})"):
        for found, values in variables.items():
            if found.lower() == key:
                return values
    raise RawFileError(f"no vector {name}; the file holds {', '.join(variables)}")


def read_header(data, position, path):
    fields, names = {}, []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the header ends before its Binary: or Values: line")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: garbled header line '{line[:60]}'")
        if key in ("binary", "values"):
            break
        if key == "variables":
            names, position = read_names(data, position, fields, path)
            continue
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line '{line[:60]}'")
        fields[key] = value.strip()

    # check the counts and flags
    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in fields:
            raise RawFileError(f"{path}: the header has no '{needed}' line")
    if not names:
        raise RawFileError(f"{path}: the header lists no variables")
    flags = fields["flags"].lower().split()
    if not flags or flags[0] not in ("real", "complex") or not set(flags[1:]) <= FLAG_WORDS:
        raise RawFileError(f"{path}: unknown flags '{fields['flags']}'")
    return {
        "plotname": fields["plotname"],
        "complex": flags[0] == "complex",
        "names": names,
        "points": count(fields, "no. points", path),
        "format": key,
    }, position


def read_names(data, position, fields, path):
    total = count(fields, "no. variables", path)
    names = []
    for index in range(total):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: the variable list ends early")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1

        # Split on tabs where ngspice wrote them, because a noise contribution's name holds spaces.
        words = [word.strip() for word in line.split("\t") if word.strip()] if "\t" in line.strip() else line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {index}")
        names.append(words[1])
    return names, position


def count(fields, key, path):
    if key not in fields:
        raise RawFileError(f"{path}: '{key}' must come before the variable list")
    try:
        number = int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not a whole number: '{fields[key]}'") from None
    if number < 1:
        raise RawFileError(f"{path}: '{key}' is {number}")
    return number


def read_binary(data, position, header, path):
    width = 2 if header["complex"] else 1
    columns = len(header["names"]) * width
    needed = header["points"] * columns * 8
    if len(data) - position < needed:
        whole = (len(data) - position) // (columns * 8)
        raise RawFileError(f"{path}: truncated, the header promises {header['points']} points and the data holds {whole}")
    table = np.frombuffer(data, "<f8", header["points"] * columns, position).reshape(header["points"], columns)
    position += needed

    # allow nothing after the data but another plot
    if position < len(data) and not data.startswith(b"Title:", position):
        raise RawFileError(f"{path}: {len(data) - position} bytes of garbage after the data")
    if header["complex"]:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return list(table.T.copy()), position


def read_ascii(data, position, header, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    words = data[position:end].decode("ascii", "replace").split()
    size = len(header["names"]) + 1
    if len(words) < header["points"] * size:
        raise RawFileError(f"{path}: truncated, the header promises {header['points']} points and the data holds {len(words) // size}")
    if len(words) > header["points"] * size:
        raise RawFileError(f"{path}: more values than the header's {header['points']} points")

    # parse point by point, each led by its index
    kind = complex if header["complex"] else float
    table = np.empty((header["points"], size - 1), dtype=kind)
    for point in range(header["points"]):
        row = words[point * size:(point + 1) * size]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point {point} is labelled '{row[0]}'")
        for column, word in enumerate(row[1:]):
            table[point, column] = number(word, kind, point, header["names"][column], path)
    return list(table.T.copy()), end


def number(word, kind, point, name, path):
    try:
        if kind is complex:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawFileError(f"{path}: '{word}' at point {point} of {name} is not a number") from None
