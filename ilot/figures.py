# ============================================================================
# figures.py  --  printed bench figures read back for the datasheet
# ============================================================================
import math
import re
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    pass


def parse(text, source="text"):
    """Figures printed as `name = number`, one a line; a later line wins.

    Lines of any other shape are the simulator's own and are passed over,
    but a figure whose value is not a number is an error.
    """
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise FigureError(f"{source}: {name} = {value} is not a number") from None
    if not figures:
        raise FigureError(f"{source}: no figure printed")
    return figures


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such log")
    return parse(path.read_text(errors="replace"), str(path))


def need(figures, names, source="run"):
    """The named figures, in order; a missing or non-finite one is an error."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"{source}: {', '.join(missing)} not printed")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise FigureError(f"{source}: {', '.join(bad)} not finite")
    return [figures[name] for name in names]


def read_columns(path, names):
    """Columns of a CSV file with a header line, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{path}: empty table")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in names if name not in header]
    if missing:
        raise FigureError(f"{path}: no column {', '.join(missing)}")
    index = [header.index(name) for name in names]
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split(",")
        if len(cells) != len(header):
            raise FigureError(f"{path}:{number}: {len(cells)} cells, {len(header)} expected")
        for column, position in zip(columns, index):
            try:
                column.append(float(cells[position]))
            except ValueError:
                raise FigureError(f"{path}:{number}: {cells[position]!r} is not a number") from None
    if not columns[0]:
        raise FigureError(f"{path}: no rows")
    return columns
