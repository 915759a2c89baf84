# Sizing tables and documents

import json
import math

DIGITS = 4


def tidy(value):
    """Round every float to a few significant digits, so the committed table does not follow solver noise."""
    if isinstance(value, dict):
        return {key: tidy(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [tidy(item) for item in value]
    if isinstance(value, float) or hasattr(value, "dtype"):
        value = float(value)
        if value == 0 or not math.isfinite(value):
            return value
        return float(f"{value:.{DIGITS}g}")
    return value


def worst(values, key=abs):
    """(name, value) of the entry with the largest key, the first such entry on a tie."""
    if not values:
        raise ValueError("no values to pick the worst from")
    name = max(values, key=lambda entry: key(values[entry]))
    return name, values[name]


def verdict(figures, limits):
    """The rows that a design point misses, each with its figure, its limit and the shortfall."""
    short = []
    for name, (limit, sense) in limits.items():
        if name not in figures:
            raise ValueError(f"no figure for {name}")
        figure = figures[name]
        if not math.isfinite(figure):
            raise ValueError(f"{name} is not a number")
        if sense not in ("min", "max"):
            raise ValueError(f"{name}: a limit is a min or a max, not {sense!r}")
        over = figure - limit if sense == "max" else limit - figure
        if over > 0:
            short.append({"row": name, "figure": figure, "limit": limit, "short_by": over})
    return short


def write_json(path, document):
    path.write_text(json.dumps(tidy(document), indent=2, sort_keys=True) + "\n")


def table(headers, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def console(headers, rows):
    widths = [max(len(str(row[index])) for row in [headers] + rows) for index in range(len(headers))]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in [headers] + rows]
    return "\n".join(lines)
