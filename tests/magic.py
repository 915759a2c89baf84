# Magic runner for generator tests

import os
import re
import subprocess
import time
from pathlib import Path

import guard
from guard import HANG_GUARD  # noqa: F401, kept for tests that read magic.HANG_GUARD
from spice import PDK_ROOT, ROOT

MAGICRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def magic(script, folder, env=None):
    """Run a Tcl script in Magic in folder and return its merged output. A hang fails, naming the script."""
    environment = dict(os.environ, PDK="ihp-sg13g2", **(env or {}))
    result = guard.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], f"Magic on {script}",
                       cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, env=environment)
    return result.stdout


def draw(tmp_path, procedure, arguments, prelude=""):
    """Run one generator in Magic on a cell named trial and return (files written, output).

    prelude is Tcl run after the package is loaded, for wrappers around procedures
    that take no cell name."""
    drawn = draw_all(tmp_path, {"trial": (procedure, arguments)}, prelude, folders={"trial": Path(tmp_path)})["trial"]
    return drawn.files, drawn.output


class Drawn:
    """One case of a batch: its folder, its GDS and .mag paths and its share of Magic's output.

    A case that Magic did not finish fails every test that reads it."""

    def __init__(self, key, folder, output, problem=None):
        self.key = key
        self.folder = folder
        self.gds = folder / f"{key}.gds"
        self.mag = folder / f"{key}.mag"
        self.problem = problem
        self._output = output

    def _finished(self):
        if self.problem:
            raise AssertionError(f"Magic did not finish case {self.key}, {self.problem}:\n{self._output[-2000:]}")

    @property
    def output(self):
        self._finished()
        return self._output

    @property
    def written(self):
        self._finished()
        return self.gds.is_file() and self.gds.stat().st_size > 0

    @property
    def saved(self):
        self._finished()
        return self.mag.is_file()

    @property
    def files(self):
        """The names of the GDS and .mag files in the case's own folder."""
        self._finished()
        return sorted(path.name for path in self.folder.iterdir() if path.suffix in (".gds", ".mag"))


def tcl_word(text):
    """A path or name as one Tcl word."""
    if re.search(r"[\s{}\\\[\]$\"]", str(text)):
        raise ValueError(f"'{text}' cannot be passed to Tcl unquoted")
    return str(text)


def script_for(cases, folders, prelude):
    lines = [f"lappend auto_path {tcl_word(ROOT / 'lib')}", "package require nipra", prelude]
    for key, (procedure, arguments) in cases.items():
        folder = tcl_word(folders[key])
        lines += [
            f'puts "case begins: {key}"',
            "flush stdout",
            f"cd {folder}",
            f"if {{[catch {{nipra::{procedure} {key} {arguments}}} message]}} {{",
            '    puts "generator error: $message"',
            f"}} elseif {{[catch {{load {key}; gds write {folder}/{key}.gds}} message]}} {{",
            '    puts "write error: $message"',
            "}",
            f'puts "case ends: {key}"',
            "flush stdout",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def draw_all(folder, cases, prelude="", folders=None):
    """Draw every case in one Magic run, each in a cell named by its key, and return {key: Drawn}.

    cases maps a key to (procedure, arguments). Each case is drawn in a folder of its own
    (folder/key unless folders names another). A generator error ends only its own case.
    A case during which Magic stops fails alone, and the cases after it are drawn in a new
    Magic run. A hang fails its case and every case after it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for key in cases:
        if not re.fullmatch(r"[A-Za-z]\w*", key):
            raise ValueError(f"case key '{key}' is not a cell name")
    folders = {key: Path((folders or {}).get(key, folder / key)) for key in cases}
    for path in folders.values():
        path.mkdir(parents=True, exist_ok=True)

    drawn = {}
    remaining = dict(cases)
    run = 0
    while remaining:
        run += 1
        script = folder / (f"cases_{run}.tcl" if run > 1 else "cases.tcl")
        script.write_text(script_for(remaining, folders, prelude))
        print(f"drawing {len(remaining)} cases in one Magic run in {folder}", flush=True)
        start = time.monotonic()
        hung = None
        try:
            output = magic(script, folder)
        except guard.Hung as hang:
            output, hung = hang.output, str(hang)

        # Cut the output into cases
        began = False
        stopped = None
        for key in list(remaining):
            begins = re.search(rf"^case begins: {key}\n", output, re.MULTILINE)
            if not begins:
                continue
            began = True
            ends = re.compile(rf"^case ends: {key}$", re.MULTILINE).search(output, begins.end())
            if ends:
                drawn[key] = Drawn(key, folders[key], output[begins.end():ends.start()])
            else:
                drawn[key] = Drawn(key, folders[key], output[begins.end():], hung or "Magic stopped in it")
                stopped = key
            del remaining[key]
        finished = sum(1 for case in drawn.values() if not case.problem)
        print(f"{finished} of {len(cases)} cases finished after {time.monotonic() - start:.1f} s", flush=True)

        # Fail the rest when Magic hung or stopped before its first case, and draw them again after a crash
        if hung or not began:
            if hung:
                reason = f"{hung}, in case {stopped} before this one" if stopped else hung
            else:
                reason = "Magic stopped before the case began"
            for key in remaining:
                drawn[key] = Drawn(key, folders[key], output, reason)
            break
    return {key: drawn[key] for key in cases}


class Batch:
    """The cases of a module drawn in one Magic run, looked up by (procedure, arguments).

    Each case's output names its cell trial, as a run of draw() does, so that messages
    naming the cell read the same in both."""

    def __init__(self, folder, wanted, prelude=""):
        self.keys = {case: f"case_{index}" for index, case in enumerate(wanted)}
        self.drawn = draw_all(folder, {key: case for case, key in self.keys.items()}, prelude)
        for key, drawn in self.drawn.items():
            drawn._output = re.sub(rf"\b{key}\b", "trial", drawn._output)

    def __getitem__(self, case):
        procedure, arguments = case
        assert case in self.keys, f"{procedure} {arguments} was not drawn in the module's Magic run"
        key = self.keys[case]
        print(f"{key}: {procedure} {arguments}", flush=True)
        return self.drawn[key]


def draw_module(request, folder, case, prelude=""):
    """Draw the cases of every selected test of the calling module in one Magic run, and return the Batch.

    case(test name, parameters) gives the (procedure, arguments) that a test draws, or None.
    Tests that draw the same case share it."""
    wanted = []
    for item in request.session.items:
        if item.module is not request.module:
            continue
        callspec = getattr(item, "callspec", None)
        found = case(item.originalname, callspec.params if callspec else {})
        if found and found not in wanted:
            wanted.append(found)
    return Batch(folder, wanted, prelude)
