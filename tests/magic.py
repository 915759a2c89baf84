# Magic runner for generator tests

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from spice import PDK_ROOT, ROOT

MAGICRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# Guard against a hung Magic only. Every script here draws a fixed set of cells.
HANG_GUARD = 1800


def magic(script, folder, env=None):
    """Run a Tcl script in Magic in folder and return its merged output. A hang fails, naming the script."""
    environment = dict(os.environ, PDK="ihp-sg13g2", **(env or {}))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                                cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=HANG_GUARD, env=environment)
    except subprocess.TimeoutExpired:
        raise AssertionError(f"Magic hung on {script} for {HANG_GUARD} s") from None
    return result.stdout


def draw(tmp_path, procedure, arguments, prelude=""):
    """Run one generator in Magic on a cell named trial and return (files written, output).

    prelude is Tcl run after the package is loaded, for wrappers around procedures
    that take no cell name."""
    drawn = draw_all(tmp_path, {"trial": (procedure, arguments)}, prelude)["trial"]
    written = sorted(path.name for path in tmp_path.iterdir() if path.suffix in (".gds", ".mag"))
    return written, drawn.output


@dataclass
class Drawn:
    """One case of a batch: its GDS and .mag paths, whether both were written, and its share of the output."""
    gds: Path
    mag: Path
    output: str

    @property
    def written(self):
        return self.gds.is_file() and self.gds.stat().st_size > 0

    @property
    def saved(self):
        return self.mag.is_file()


def draw_all(folder, cases, prelude=""):
    """Draw every case in one Magic run, each in a cell named by its key, and return {key: Drawn}.

    cases maps a key to (procedure, arguments). A generator error ends only its own case."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"lappend auto_path {ROOT / 'lib'}", "package require nipra", prelude]
    for key, (procedure, arguments) in cases.items():
        if not re.fullmatch(r"[A-Za-z]\w*", key):
            raise ValueError(f"case key '{key}' is not a cell name")
        lines += [
            f'puts "case begins: {key}"',
            f"if {{[catch {{nipra::{procedure} {key} {arguments}}} message]}} {{",
            '    puts "generator error: $message"',
            "} else {",
            f"    load {key}",
            f"    gds write {folder / key}.gds",
            "}",
            f'puts "case ends: {key}"',
        ]
    lines.append("quit -noprompt")
    script = folder / "cases.tcl"
    script.write_text("\n".join(lines) + "\n")
    print(f"drawing {len(cases)} cases in one Magic run in {folder}", flush=True)
    output = magic(script, folder)

    drawn = {}
    for key in cases:
        match = re.search(rf"^case begins: {key}\n(.*?)^case ends: {key}$", output, re.MULTILINE | re.DOTALL)
        if not match:
            raise AssertionError(f"Magic did not finish case {key}:\n{output[-2000:]}")
        drawn[key] = Drawn(folder / f"{key}.gds", folder / f"{key}.mag", match[1])
    return drawn
