# ============================================================================
# figures.py  --  printed bench figures read back for the datasheet
# ============================================================================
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
    """The named figures, in order; a missing one is an error."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"{source}: {', '.join(missing)} not printed")
    return [figures[name] for name in names]
