import re
from typing import NamedTuple

import numpy as np


class RawError(Exception):
    """Raised when a raw file or a vector in it cannot be used."""


_NEXT_HEADER = re.compile(rb"^[A-Za-z]", re.M)


class Table(NamedTuple):
    """One real plot with its vectors in file order: names may repeat, values hold one row a vector."""
    plotname: str
    names: list
    values: np.ndarray


def read(path, plot=None):
    """Return the vectors of one real plot of an ngspice raw file, keyed by lower-case name."""
    chosen = table(path, plot)
    twice = sorted({name for name in chosen.names if chosen.names.count(name) > 1})
    if twice:
        raise RawError(f"{path}, plot '{chosen.plotname}': garbled header, vector '{twice[0]}' appears twice "
                       "(table() keeps every vector of a noise plot)")
    return {name: np.ascontiguousarray(row) for name, row in zip(chosen.names, chosen.values)}


def table(path, plot=None):
    """One real plot of a raw file as a Table.

    A .noise run can name two generators of one device alike (the kit's PSP devices have two called
    flicker), so a name may come more than once here, where read() refuses it.
    """
    plots = _parse(path)

    if plot is None:
        if len(plots) > 1:
            names = ", ".join(f"{i}: '{p['plotname']}'" for i, p in enumerate(plots))
            raise RawError(f"{path}: holds {len(plots)} plots ({names}); pass plot= with an index or a name such as 'tran'")
        chosen = plots[0]
    elif isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawError(f"{path}: no plot {plot}, the file holds {len(plots)}")
        chosen = plots[plot]
    else:
        wanted = str(plot).strip().lower()
        found = [p for p in plots if p["plotname"].lower().startswith(wanted)]
        if len(found) != 1:
            names = ", ".join(f"'{p['plotname']}'" for p in plots)
            how = "no" if not found else "more than one"
            raise RawError(f"{path}: {how} plot named '{plot}' among {names}")
        chosen = found[0]

    where = f"{path}, plot '{chosen['plotname']}'"
    if chosen["complex"]:
        raise RawError(f"{where}: complex data (flags '{chosen['flags']}') is not supported, only real plots")
    if chosen["points"] == 0:
        raise RawError(f"{where}: the plot has no points")

    return Table(chosen["plotname"], list(chosen["names"]), np.array(chosen["values"], dtype=float).T)


def vector(data, name):
    """Return one vector of read() output, accepting 'v(x)' or 'x' and 'i(v1)' or 'v1#branch'."""
    for key in _aliases(name):
        if key in data:
            return data[key]
    raise RawError(f"no vector '{name}' in the raw data, which has: {', '.join(sorted(data))}")


def _aliases(name):
    key = name.strip().lower()
    keys = [key]
    voltage = re.fullmatch(r"v\((.+)\)", key)
    current = re.fullmatch(r"i\((.+)\)", key)
    if voltage:
        keys.append(voltage.group(1))
    elif current:
        keys.append(current.group(1) + "#branch")
    elif key.endswith("#branch"):
        keys.append(f"i({key[:-len('#branch')]})")
    else:
        keys.append(f"v({key})")
    return keys


def _normal_name(name, kind):
    key = name.lower()
    if key.endswith("#branch"):
        return f"i({key[:-len('#branch')]})"
    if kind == "voltage" and "(" not in key and not key.startswith("@"):
        return f"v({key})"
    return key


def _parse(path):
    try:
        with open(path, "rb") as stream:
            blob = stream.read()
    except FileNotFoundError:
        raise RawError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawError(f"{path}: cannot read the raw file ({error.strerror})") from None

    if not blob.strip():
        raise RawError(f"{path}: the raw file is empty")

    plots = []
    pos = 0
    while True:
        while pos < len(blob) and blob[pos:pos + 1] in b" \t\r\n":
            pos += 1
        if pos >= len(blob):
            break
        where = f"{path}, plot {len(plots)}"
        plot, pos = _header(blob, pos, where, first=not plots)
        where = f"{path}, plot '{plot['plotname']}'"
        if plot["binary"]:
            pos = _binary_values(blob, pos, plot, where)
        else:
            pos = _ascii_values(blob, pos, plot, where)
        plots.append(plot)
    return plots


def _lines(blob, pos, where):
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{where}: truncated in the header, the file ends before the data")
        yield blob[pos:end].decode("latin-1").rstrip("\r"), end + 1
        pos = end + 1


def _integer(text, key, where):
    try:
        number = int(text.strip())
    except ValueError:
        raise RawError(f"{where}: garbled header, '{key}' is '{text.strip()}' instead of a whole number") from None
    if number < 0:
        raise RawError(f"{where}: garbled header, '{key}' is negative")
    return number


def _header(blob, pos, where, first):
    fields = {}
    names = []
    kinds = []
    if not blob.startswith(b"Title:", pos):
        shown = blob[pos:pos + 60].split(b"\n")[0].decode("latin-1")
        if first:
            raise RawError(f"{where}: not an ngspice raw file, it starts with '{shown}' instead of 'Title: ...'")
        raise RawError(f"{where}: garbled data, expected the next plot's 'Title:' line but found '{shown}'")

    lines = _lines(blob, pos, where)
    next(lines)
    for line, pos in lines:
        if not line.strip():
            continue
        key, colon, rest = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{where}: garbled header line '{line[:60]}'")
        if key in ("binary", "values"):
            binary = key == "binary"
            break
        if key == "variables":
            if "no. variables" not in fields:
                raise RawError(f"{where}: garbled header, 'Variables:' comes before 'No. Variables:'")
            count = _integer(fields["no. variables"], "No. Variables", where)
            entries = [rest] if rest.strip() else []
            while len(entries) < count:
                line, pos = next(lines)
                entries.append(line)
            for index, entry in enumerate(entries):
                # ngspice separates the fields by tabs, and a noise generator's name can hold spaces
                # ('body thermal noise'), so the fields are split at tabs where there are any.
                text = entry.strip()
                words = text.split("\t") if "\t" in text else text.split()
                if len(words) < 3 or words[0].strip() != str(index) or not words[1].strip() or not words[2].split():
                    raise RawError(f"{where}: garbled header, variable {index} reads '{text}'")
                names.append(words[1].strip())
                kinds.append(words[2].split()[0].lower())
            continue
        fields[key] = rest.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"{where}: garbled header, no '{key.title()}:' line")
    if not names:
        raise RawError(f"{where}: garbled header, no 'Variables:' list")

    count = _integer(fields["no. variables"], "No. Variables", where)
    if count == 0:
        raise RawError(f"{where}: garbled header, the plot has no variables")
    flags = fields["flags"].lower().split()
    if "complex" not in flags and "real" not in flags:
        raise RawError(f"{where}: garbled header, flags '{fields['flags']}' say neither real nor complex")

    normal = [_normal_name(name, kind) for name, kind in zip(names, kinds)]

    return {
        "plotname": fields["plotname"],
        "flags": fields["flags"],
        "complex": "complex" in flags,
        "points": _integer(fields["no. points"], "No. Points", where),
        "names": normal,
        "binary": binary,
    }, pos


def _binary_values(blob, pos, plot, where):
    width = 2 if plot["complex"] else 1
    columns = len(plot["names"]) * width
    count = plot["points"] * columns
    size = count * 8
    if len(blob) - pos < size:
        whole = (len(blob) - pos) // (8 * columns)
        raise RawError(f"{where}: truncated, {plot['points']} points declared but only {whole} complete in the file")
    # ngspice writes doubles in host order, which is little-endian on every machine we run.
    values = np.frombuffer(blob, dtype="<f8", count=count, offset=pos)
    if not plot["complex"]:
        plot["values"] = values.reshape(plot["points"], columns)
    return pos + size


def _ascii_values(blob, pos, plot, where):
    found = _NEXT_HEADER.search(blob, pos)
    end = found.start() if found else len(blob)
    tokens = blob[pos:end].decode("latin-1").split()

    stride = len(plot["names"]) + 1
    if len(tokens) < plot["points"] * stride:
        whole = len(tokens) // stride
        raise RawError(f"{where}: truncated, {plot['points']} points declared but only {whole} complete in the file")
    if len(tokens) > plot["points"] * stride:
        raise RawError(f"{where}: garbled data, more values than the {plot['points']} points declared")

    table = np.array(tokens, dtype=object).reshape(plot["points"], stride) if tokens else np.empty((0, stride), dtype=object)
    for point, label in enumerate(table[:, 0]):
        if label != str(point):
            raise RawError(f"{where}: garbled data, point {point} is labelled '{label}'")
    if plot["complex"]:
        return end

    try:
        plot["values"] = table[:, 1:].astype(float)
    except ValueError:
        for point, row in enumerate(table[:, 1:]):
            for column, token in enumerate(row):
                try:
                    float(token)
                except ValueError:
                    raise RawError(f"{where}: garbled data, value '{token}' of '{plot['names'][column]}' at point {point}") from None
    return end
