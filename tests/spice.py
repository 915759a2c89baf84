# ngspice runner for tests

import os
import re
import subprocess
import tomllib
from pathlib import Path

import guard

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# Hold ngspice to one thread. Without num_threads it runs the device models on two
# threads, whatever OMP_NUM_THREADS says.
ONE_THREAD = "\nset num_threads=1\n"


def run(deck, folder):
    """Run a deck text in its own folder and return (exit code, output, figures). A hang fails, naming the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + ONE_THREAD)
    (folder / "deck.spice").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    print(f"running ngspice in {folder}", flush=True)
    title = deck.partition("\n")[0].strip()
    result = guard.run(["ngspice", "-b", "deck.spice"], f"ngspice on {folder / 'deck.spice'} ({title})",
                       cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    return result.returncode, output, figures_of(output)


def figures_of(output):
    """The name = value figures that a run printed, less any that ngspice names in an error or a failed measure.

    ngspice can print a figure of 0 after it failed to find the vector behind it, so such a value is never taken."""
    failed = set()
    for line in output.splitlines():
        # A figure's own line names no failure, whatever its name holds (f0_error_pct)
        if FIGURE.match(line.strip()):
            continue
        if re.search(r"error|failed|no such vector", line, re.IGNORECASE):
            failed.update(word.lower() for word in re.findall(r"\w+", line))
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1].lower() not in failed:
            figures[match[1].lower()] = float(match[2])
    return figures


def post(script, folder):
    """Run a bench's post script on a run folder as signoff does, from the project root with the system python3.
    Return (exit code, stdout, stderr, figures)."""
    result = guard.run(["python3", script, str(folder)], f"{script} on {folder}", cwd=ROOT, capture_output=True,
                       text=True)
    print(result.stdout + result.stderr, end="")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1].lower()] = float(match[2])
    return result.returncode, result.stdout, result.stderr, figures


def bench(name):
    """A netlisted testbench with the project root filled in."""
    path = ROOT / "build/xschem" / f"{name}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make netlists first")
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())


def cells_removed(deck, prefix):
    """The bench without xschem's copies of the cells whose names start with prefix, as signoff runs it."""
    return re.sub(rf"(?ims)^\.subckt {prefix}\w+ .*?^\.ends\s*$", "", deck)


def with_include(deck, path):
    """Put an include right after the title line, so that its subcircuits are defined first."""
    title, _, rest = deck.partition("\n")
    return f"{title}\n.include {path}\n{rest}"


def read_params(path):
    """The .param values of a generated file."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


SECTION_CELLS = ("section4", "section4_string", "buffer", "mim_array_large")


def ideal_deck(name, case, folder, temp=0, **values):
    """A section testbench on an ideal-element section, as signoff would run it at temp.

    case is the text of a deck that defines section4, and each keyword replaces the first name=value of that
    name in it. xschem's copies of the section's cells and the testbench's .lib lines are dropped."""
    for key, value in values.items():
        case, count = re.subn(rf"\b{key}=\S+", f"{key}={value:.12g}", case, count=1)
        if count != 1:
            raise ValueError(f"the case has no parameter {key}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ideal.spice").write_text(case)
    text = bench(name)
    for cell in SECTION_CELLS:
        text, count = re.subn(rf"(?ims)^\.subckt {cell} .*?^\.ends\s*$", "", text)
        if count != 1:
            raise ValueError(f"{name} holds no single copy of {cell}")
    text = re.sub(r"(?m)^\.lib .*\n", "", text)
    text = with_include(text, folder / "ideal.spice")
    title, _, rest = text.partition("\n")
    return f"{title}\n.param vdd=3.3\n.temp {temp}\n{rest}"


def section_start():
    """The sizing's VC for each corner, as the section's testbenches include it."""
    text = (ROOT / "prototype/tune_start.spice").read_text()
    return {name: float(value) for name, value in re.findall(r"\b(vc_\w+)=(\S+)", text)}


# Corners, targets and the search's figures that can print as failed
SECTION_CORNERS = {corner["name"]: corner for corner in
                   tomllib.loads((ROOT / "signoff/section4.limits.toml").read_text())["corner"]}
SECTION_TARGET = read_params(ROOT / "prototype/section4.spice")
SECTION_START = section_start()
SEARCH_FAILABLE = ("f0_error_pct", "q_error_pct", "f0_err_p_pct", "f0_err_n_pct", "f0_err_d_pct", "q_err_p_pct",
                   "q_err_n_pct", "q_err_d_pct", "f0_start_pct")
