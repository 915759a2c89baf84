# Kit-model ngspice runs

import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
FIGURE = re.compile(r"^([@A-Za-z_(*-]\S*)\s*=\s*([-+0-9.eE]+)(?:,\s*[-+0-9.eE]+)?\s*$")
ERROR = re.compile(r"(?im)^\s*(error\b|.*\bfatal\b|.*timestep too small|.*simulation\(s\) aborted|"
                   r".*could not find|.*unable to open|.*no such command|.*undefined parameter)")


# Catch a hung ngspice only. Every deck here is bounded by its points, steps and bisection count.
HANG_GUARD = 1800

# Hold ngspice to one thread. Without num_threads it runs the device models on two
# threads, whatever OMP_NUM_THREADS says.
ONE_THREAD = "\nset num_threads=1\n"


class RunError(RuntimeError):
    pass


def corner_models(corner, mismatch=False):
    """The .lib lines of a corner, as signoff loads them."""
    end = "_mismatch" if mismatch else ""
    return (f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}{end}\n"
            f".lib {MODELS}/cornerRES.lib res_{corner['res']}{end}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}{end}\n"
            f".temp {corner['temp']}\n")


def check_kit():
    for path in (SPICEINIT, MODELS / "cornerMOShv.lib"):
        if not path.is_file():
            raise RunError(f"no ihp-sg13g2 kit file {path}; set PDK_ROOT")
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")


def run(deck, folder, expect=()):
    """Run a deck in its own folder and return its printed figures; any error or missing figure raises."""
    check_kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + ONE_THREAD)
    (folder / "deck.spice").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice hung on {folder / 'deck.spice'} and was stopped after {HANG_GUARD} s") from None
    output = result.stdout + result.stderr
    (folder / "run.txt").write_text(output)
    errors = [line.strip() for line in ERROR.findall(output)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {result.returncode}"
        raise RunError(f"ngspice failed in {folder}: {reason}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1].lower()] = float(match[2])
    missing = [name for name in expect if name not in figures]
    if missing:
        raise RunError(f"ngspice in {folder} printed no {', '.join(missing)}")
    return figures


def read_table(path, columns):
    """Rows of a wrdata file as lists of floats, one list per column pair's value."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RunError(f"{path}: unreadable line {line!r}")
        if len(values) != 2 * columns:
            raise RunError(f"{path}: expected {2 * columns} numbers, got {line!r}")
        rows.append(values)
    if not rows:
        raise RunError(f"{path} holds no data")
    return rows
