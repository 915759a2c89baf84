# Netlist script tests

import os
import shutil
from pathlib import Path

import pytest

import guard

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "xschem"
BASH = shutil.which("bash")
CELL = "triode_string_small"
CELL_FILES = [f"{CELL}.sch", f"{CELL}.sym"]
STRING_FILES = ["string_tb.sch"] + [f"triode_string_{size}.{ext}"
                                    for size in ("small", "medium", "large") for ext in ("sch", "sym")]

# Stand-in for xschem that copies a prepared netlist to wherever -o and -N point.
# It reaches the netlist checks that real xschem output never trips.
FAKE_XSCHEM = """#!/bin/sh
while [ $# -gt 0 ]; do
  case $1 in
    -o) outdir=$2; shift ;;
    -N) name=$2; shift ;;
  esac
  shift
done
cp "$FAKE_NETLIST" "$outdir/$name"
"""


def scratch(tmp_path, *names):
    folder = tmp_path / "xschem"
    folder.mkdir()
    for name in ["netlist.sh", "xschemrc", *names]:
        shutil.copy(SOURCE / name, folder / name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new, 1))


def run(tmp_path, *arguments, **settings):
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    environment = {**os.environ, "HOME": str(home), "PDK": "ihp-sg13g2",
                   "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), **settings}
    script = tmp_path / "xschem" / "netlist.sh"
    result = guard.run([BASH, str(script), *arguments], str(script), env=environment, capture_output=True, text=True)
    print(f"exit {result.returncode}")
    print(result.stdout + result.stderr)
    return result


def netlist(tmp_path, **settings):
    return run(tmp_path, str(tmp_path / "out"), **settings)


def subckt_line(path):
    return next(line for line in path.read_text().splitlines() if line.lower().startswith(".subckt"))


def test_cell_netlists(tmp_path):
    scratch(tmp_path, *CELL_FILES)
    result = netlist(tmp_path)
    assert result.returncode == 0, result.stderr

    # Check the progress lines and the port list
    lines = result.stdout.splitlines()
    assert lines and all(line.startswith("netlist:") for line in lines)
    assert subckt_line(tmp_path / "out" / f"{CELL}.spice").startswith(f".subckt {CELL} A B VC VSS")


def test_testbench_is_a_deck(tmp_path):
    scratch(tmp_path, *STRING_FILES)
    result = netlist(tmp_path)
    assert result.returncode == 0, result.stderr

    lines = (tmp_path / "out" / "string_tb.spice").read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[-1] == ".end"


def test_missing_symbol_fails(tmp_path):
    folder = scratch(tmp_path, *CELL_FILES)
    edit(folder / f"{CELL}.sch", "sg13g2_pr/sg13_hv_nmos.sym", "no_such_device.sym")
    result = netlist(tmp_path)
    assert result.returncode == 1
    assert "Symbol not found: no_such_device.sym" in result.stderr
    assert f"xschem failed on xschem/{CELL}.sch (exit 0)" in result.stderr


@pytest.mark.parametrize("name, message, header", [
    ("garbled", "has no .subckt garbled", ".subckt garbled"),
    ("garbled_tb", "holds nothing but comments", None),
])
def test_garbled_schematic_fails(tmp_path, name, message, header):
    """xschem reads nonsense text without a message, so only the script's own checks stop it."""
    folder = scratch(tmp_path)
    (folder / f"{name}.sch").write_text("this is not a schematic\nhello world 42 {{{\n")
    result = netlist(tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    if header:
        assert subckt_line(tmp_path / "out" / f"{name}.spice") == header


def test_no_schematics_fails(tmp_path):
    scratch(tmp_path)
    result = netlist(tmp_path)
    assert result.returncode == 1
    assert "no schematics in xschem/" in result.stderr


def test_xschem_missing_fails(tmp_path):
    scratch(tmp_path, *CELL_FILES)
    path = "/usr/bin:/bin"

    # Link only bash when xschem sits in the system folders
    if shutil.which("xschem", path=path):
        tools = tmp_path / "tools"
        tools.mkdir()
        (tools / "bash").symlink_to(BASH)
        path = str(tools)

    result = netlist(tmp_path, PATH=path)
    assert result.returncode == 1
    assert "xschem is not on PATH" in result.stderr


def test_missing_kit_fails(tmp_path):
    scratch(tmp_path, *CELL_FILES)
    empty = tmp_path / "nokit"
    empty.mkdir()
    result = netlist(tmp_path, PDK_ROOT=str(empty))
    assert result.returncode == 1
    assert f"no ihp-sg13g2 xschem setup under {empty}" in result.stderr


def test_shorted_ports_fail(tmp_path):
    folder = scratch(tmp_path, *CELL_FILES)
    edit(folder / f"{CELL}.sch", "{name=p12 lab=B}", "{name=p12 lab=A}")
    result = netlist(tmp_path)

    # xschem reports the symbol pin B as absent and exits 10
    assert result.returncode == 1
    assert "symbol pin: B not in schematic" in result.stderr
    assert "(exit 10)" in result.stderr


def test_shorted_ports_without_symbol_fail(tmp_path):
    folder = scratch(tmp_path, f"{CELL}.sch")
    edit(folder / f"{CELL}.sch", "{name=p12 lab=B}", "{name=p12 lab=A}")
    result = netlist(tmp_path)
    assert result.returncode == 1
    assert "has the port A more than once" in result.stderr


def test_pin_order_differing_from_symbol_fails(tmp_path):
    folder = scratch(tmp_path, *CELL_FILES)
    schematic = folder / f"{CELL}.sch"

    # Move pin A to the end of the schematic
    lines = schematic.read_text().splitlines(keepends=True)
    pin = next(line for line in lines if "{name=p11 " in line)
    lines.remove(pin)
    schematic.write_text("".join(lines + [pin]))

    result = netlist(tmp_path)
    assert result.returncode == 1
    assert "ports (A B VC VSS) differ from the schematic pins (B VC VSS A)" in result.stderr


@pytest.mark.parametrize("name, text, message", [
    ("cell", "", "was not written or is empty"),
    ("cell", ".subckt cell A\n*.PININFO A:B\n*  M1 -  no_such_device  IS MISSING !!!!\n.ends\n",
     "has missing symbols"),
    ("cell", ".subckt cell A\n*.PININFO A:B\nR1 A 0 1k\n", "is cut short"),
    ("bench_tb", "R1 a 0 1k\n.end\n", "does not start with a title line"),
    ("bench_tb", "** bench_tb\nR1 a 0 1k\n", "is cut short"),
], ids=["empty", "missing", "no_ends", "no_title", "no_end"])
def test_bad_netlist_fails(tmp_path, name, text, message):
    folder = scratch(tmp_path)
    (folder / f"{name}.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n")

    # Put the stand-in xschem ahead of the real one
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "xschem").write_text(FAKE_XSCHEM)
    (tools / "xschem").chmod(0o755)
    (tmp_path / "netlist.txt").write_text(text)

    result = netlist(tmp_path, PATH=f"{tools}:{os.environ['PATH']}", FAKE_NETLIST=str(tmp_path / "netlist.txt"))
    assert result.returncode == 1
    assert message in result.stderr


def test_no_outdir_is_usage(tmp_path):
    scratch(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 2
    assert result.stderr.startswith("usage: ") and "OUTDIR" in result.stderr
