import math
from pathlib import Path

import numpy as np

from .errors import FormatError


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FormatError(f"{path}: no such file") from None
    except OSError as error:
        raise FormatError(f"{path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise FormatError(f"{path}: empty file")

    # header
    header_line, names = lines[0]
    if names[0] != "time":
        raise FormatError(
            f"{path}:{header_line}: header must start with 'time' (set wr_vecnames), got {names[0]!r}"
        )
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise FormatError(
            f"{path}:{header_line}: repeated column {', '.join(repeated)} (set wr_singlescale)"
        )

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise FormatError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}"
            )
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise FormatError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise FormatError(f"{path}:{number}: not a finite number: {field!r}")
            row.append(value)
        rows.append((number, row))
    if not rows:
        raise FormatError(f"{path}: header but no data rows")

    data = np.array([row for _, row in rows])
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise FormatError(f"{path}:{rows[index][0]}: time does not increase")

    return {name: data[:, column] for column, name in enumerate(names)}


def read_figures(text):
    """Parse 'name = number' lines into a dict."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name or " " in name:
            raise FormatError(f"line {number}: not 'name = number': {line!r}")
        if name in figures:
            raise FormatError(f"line {number}: figure {name} given twice")
        figures[name] = _number(value.strip(), number)
    return figures


def _number(text, number):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    raise FormatError(f"line {number}: not a number: {text!r}")
