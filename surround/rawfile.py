"""Read ngspice raw files, binary ("Binary:") and ascii ("Values:").

A file holds one or more plots.  Each plot is a text header

    Title: ...          Plotname: ...       Flags: real | complex
    No. Variables: N    No. Points: P       Variables:  (N lines: index name type)

followed by "Binary:" and P * N little-endian doubles (two per value when
complex), or by "Values:" and P groups of "index value value ...".  Anything
that does not fit the header is refused with RawFileError.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option", "offset"}
VARIABLE_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+\S+")


class RawFileError(ValueError):
    """The raw file is missing, truncated or does not match its header."""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    vectors: dict = field(default_factory=dict)  # lower-cased name -> array
    date: str = ""


def read_raw(path):
    """All plots of the raw file at `path`, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as e:
        raise RawFileError(f"cannot read {path}: {e.strerror or e}") from e
    if not data.strip():
        raise RawFileError(f"{path} is empty")
    plots, pos = [], _skip_blank(data, 0)
    while pos < len(data):
        try:
            plot, pos = _read_plot(data, pos, first=not plots)
        except RawFileError as e:
            raise RawFileError(f"{path}, plot {len(plots) + 1}: {e}") from None
        plots.append(plot)
        pos = _skip_blank(data, pos)
    return plots


def last_plot(path, plotname_contains=None):
    """The last plot, or the last whose plotname contains the given text."""
    plots = read_raw(path)
    if plotname_contains is not None:
        plots = [p for p in plots if plotname_contains.lower() in p.plotname.lower()]
    if not plots:
        raise RawFileError(f"{path} has no plot named like {plotname_contains!r}")
    return plots[-1]


def vector(plot, name):
    """The vector `name` (case-insensitive) of a plot."""
    try:
        return plot.vectors[name.lower()]
    except KeyError:
        raise RawFileError(f"no vector {name!r} in plot {plot.plotname!r}; "
                           f"has {', '.join(plot.vectors)}") from None


def _read_plot(data, pos, first):
    fields, names = {}, None
    while True:
        line, pos = _line(data, pos)
        if line is None:
            raise RawFileError("header ends without Binary: or Values:")
        text = line.strip()
        if not text:
            continue
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if colon and key in ("binary", "values"):
            break
        if colon and key == "variables":
            names, pos = _read_variables(data, pos, _count(fields, "no. variables", 1))
        elif colon and key in HEADER_KEYS:
            fields[key] = value.strip()
        elif names is not None and VARIABLE_LINE.match(text):
            raise RawFileError("more variable lines than No. Variables")
        elif fields or names is not None:
            raise RawFileError(f"garbled header line {ascii(text[:40])}")
        elif first:
            raise RawFileError(f"not a raw file header: {ascii(text[:40])}")
        else:
            raise RawFileError("data after the previous plot is not a plot header "
                               "(more data than its No. Points?)")
    points = _count(fields, "no. points", 0)
    if names is None:
        raise RawFileError("header has no Variables: list")
    is_complex = "complex" in fields.get("flags", "").lower().split()
    if key == "binary":
        values, pos = _binary(data, pos, points, len(names), is_complex)
    else:
        values, pos = _ascii(data, pos, points, len(names), is_complex)
    if not np.all(np.isfinite(values)):
        raise RawFileError("values contain nan or inf")
    vectors = {}
    for i, name in enumerate(names):
        vectors.setdefault(name, values[:, i])  # ngspice may list the scale twice
    return Plot(title=fields.get("title", ""), plotname=fields.get("plotname", ""),
                flags=fields.get("flags", "real"), vectors=vectors,
                date=fields.get("date", "")), pos


def _read_variables(data, pos, count):
    names = []
    for i in range(count):
        line, pos = _line(data, pos)
        m = VARIABLE_LINE.match(line or "")
        if not m:
            raise RawFileError(f"Variables: lists {i}, No. Variables says {count}")
        if int(m.group(1)) != i:
            raise RawFileError(f"variable line {i} has index {m.group(1)}")
        names.append(m.group(2).lower())
    return names, pos


def _binary(data, pos, points, nvars, is_complex):
    doubles = points * nvars * (2 if is_complex else 1)
    if len(data) - pos < 8 * doubles:
        raise RawFileError(f"binary data truncated: {len(data) - pos} bytes, "
                           f"header needs {8 * doubles}")
    flat = np.frombuffer(data, dtype="<f8", count=doubles, offset=pos)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    return flat.reshape(points, nvars), pos + 8 * doubles


def _ascii(data, pos, points, nvars, is_complex):
    values = np.empty((points, nvars), dtype=complex if is_complex else float)
    for p in range(points):
        tokens = []
        while len(tokens) < nvars + 1:
            line, pos = _line(data, pos)
            if line is None:
                raise RawFileError(f"ascii data truncated at point {p} of {points}")
            tokens += line.split()
        if len(tokens) != nvars + 1 or tokens[0] != str(p):
            raise RawFileError(f"ascii point {p} is garbled: {' '.join(tokens)[:60]!r}")
        try:
            values[p] = [_number(t, is_complex) for t in tokens[1:]]
        except ValueError:
            raise RawFileError(f"non-numeric value at ascii point {p}: "
                               f"{' '.join(tokens[1:])[:60]!r}") from None
    return values, pos


def _number(token, is_complex):
    if not is_complex:
        return float(token)
    re_part, im_part = token.split(",")
    return complex(float(re_part), float(im_part))


def _count(fields, key, least):
    try:
        n = int(fields[key])
    except KeyError:
        raise RawFileError(f"header has no {key.title()}:") from None
    except ValueError:
        raise RawFileError(f"{key.title()}: {fields[key]!r} is not a number") from None
    if n < least:
        raise RawFileError(f"{key.title()}: {n} is below {least}")
    return n


def _line(data, pos):
    """The text line at pos (None at the end) and the position after it."""
    if pos >= len(data):
        return None, pos
    end = data.find(b"\n", pos)
    end = len(data) if end < 0 else end
    return data[pos:end].decode("latin-1"), end + 1


def _skip_blank(data, pos):
    while pos < len(data) and data[pos:pos + 1].isspace():
        pos += 1
    return pos
