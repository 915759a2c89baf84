# Two-column wrdata files

import math


def read_pairs(path, first, second):
    """The (first, second) number pairs of a wrdata file of one vector, every number finite."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected {first} and {second}, found '{line.strip()}'")
        try:
            pair = (float(words[0]), float(words[1]))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, pair)):
            raise ValueError(f"{path}:{number}: not a finite number in '{line.strip()}'")
        rows.append(pair)
    return rows
