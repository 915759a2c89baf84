#!/usr/bin/env python3
"""Ring body-tie bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CURRENT = 100e-6
TIES = ("VSS", "NW")
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# Catch a hung ngspice only. The deck is one operating point.
HANG_GUARD = 1800


def fail(message):
    print(f"ring_tb: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_cell(text, cell):
    """Return (ports, lines) of one subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends\b", joined,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no complete .subckt {cell} in the netlist")
    ports = match[1].split()
    lines = [line.strip() for line in match[2].splitlines() if line.strip() and not line.startswith("*")]
    return ports, lines


def body_node(ports, lines):
    """The tie port and the body node of the one kit MOS in the cell."""
    tie = ports[-1] if ports else ""
    if tie.upper() not in TIES:
        raise ValueError(f"last port '{tie}' is not a ring port ({' or '.join(TIES)})")
    devices = [line.split() for line in lines
               if line[0] in "Xx" and any(model in line.split() for model in MODELS)]
    if len(devices) != 1:
        raise ValueError(f"expected exactly one {' or '.join(MODELS)}, found {len(devices)}")
    fields = devices[0]
    if len(fields) < 6:
        raise ValueError(f"device line is cut short: {' '.join(fields)}")
    return tie, fields[4]


def probe_deck(text, cell, ports, body, header):
    """A deck that grounds every port and drives a current into the body node."""
    joined = re.sub(r"\n\+", " ", text)
    opened = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+.*$", re.IGNORECASE | re.MULTILINE)
    netlist = opened.sub(f".subckt {cell} {' '.join(ports)} {body}", joined, count=1)
    grounds = " ".join("0" for _ in ports)
    return (f"* body tie of {cell}\n"
            f".include {header}\n"
            f"{netlist}\n"
            f"X1 {grounds} body {cell}\n"
            f"Ibody 0 body {CURRENT}\n"
            ".control\n"
            "op\n"
            f"let body_ohm = v(body)/{CURRENT}\n"
            "print body_ohm\n"
            "quit\n"
            ".endc\n"
            ".end\n")


def measure(netlist_path, header_path, cell, folder):
    """Simulate the body tie and return the resistance in ohms."""
    text = Path(netlist_path).read_text()
    ports, lines = read_cell(text, cell)
    tie, body = body_node(ports, lines)
    if body == tie:
        print(f"ring_tb: {cell} body lands on the port {tie}")
        return 0.0

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    # Hold ngspice to one thread, which OMP_NUM_THREADS alone does not
    spiceinit = (pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    deck = folder / f"{cell}_body.spice"
    deck.write_text(probe_deck(text, cell, ports, body, Path(header_path).resolve()))
    print(f"ring_tb: {cell} body node {body}, port {tie}, deck {deck}", flush=True)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice hung on {deck} and was stopped after {HANG_GUARD} s") from None
    output = result.stdout + result.stderr
    (folder / f"{cell}_body.log").write_text(output)
    values = re.findall(r"^body_ohm\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if result.returncode != 0 or len(values) != 1 or re.search(r"(?i)^\s*error", output, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}):\n{output[-1500:]}")
    return float(values[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()

    # Check the inputs
    for name in ("netlist", "header"):
        path = getattr(arguments, name)
        if not path or not Path(path).is_file():
            fail(f"{name} '{path}' is missing")

    try:
        value = measure(arguments.netlist, arguments.header, arguments.cell, arguments.dir)
    except (ValueError, RuntimeError, OSError) as error:
        fail(str(error))
    print(f"body_ohm = {value:.6g}")


if __name__ == "__main__":
    main()
