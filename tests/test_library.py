# Layout of the generator library

import re

import pytest

import spice
from spice import ROOT

LIBRARY = ROOT / "lib/nipra"
SHARED = {"util.tcl", "pkgIndex.tcl"}
PROCEDURE = re.compile(r"^\s*proc\s+(\S+)", re.MULTILINE)


def procedures(text):
    """Names of the procedures that a Tcl text defines."""
    return PROCEDURE.findall(text)


def generator_files():
    return sorted(path for path in LIBRARY.glob("*.tcl") if path.name not in SHARED)


def test_every_generator_has_a_file():
    names = [path.stem for path in generator_files()]
    print(f"generator files: {' '.join(names)}")
    assert set(names) >= {"triode_string", "mim_array", "substrate_ring", "nwell_ring", "diff_pair",
                          "cascode_mirror"}


@pytest.mark.parametrize("path", generator_files(), ids=lambda path: path.name)
def test_one_procedure_per_file(path):
    found = procedures(path.read_text())
    print(f"{path.name}: {' '.join(found)}")
    assert found == [f"nipra::{path.stem}"]


def test_package_sources_every_file():
    index = (LIBRARY / "pkgIndex.tcl").read_text()
    for path in generator_files() + [LIBRARY / "util.tcl"]:
        assert f"source [file join $dir {path.name}]" in index, path.name


@pytest.mark.parametrize("text, expected", [
    ("proc nipra::one {} {}\n", ["nipra::one"]),
    ("proc nipra::one {} {}\n  proc nipra::two {a} {\n}\n", ["nipra::one", "nipra::two"]),
    ("# proc in a comment is not one\nset proc 1\n", []),
    ("", []),
], ids=["one", "two", "comment", "empty"])
def test_procedures_are_counted(text, expected):
    assert procedures(text) == expected


# Figures of an ngspice run

@pytest.mark.parametrize("output, expected", [
    ("fu_mhz = 31.5\npm_deg = 64.7\n", {"fu_mhz": 31.5, "pm_deg": 64.7}),
    ("Error: measure  pm_deg  find(AT) : out of interval\n meas ac pm_deg when vp(t)=0 failed!\n"
     "fu_mhz = 31.5\npm_deg = 0\n", {"fu_mhz": 31.5}),
    ("Error: no such vector fu_mhz\nfu_mhz = 0\n", {}),
    ("fu_mhz = \nfu = 1e6x\n", {}),
    ("f0_error_pct = 0.4\nq_error_pct = 2.1\n", {"f0_error_pct": 0.4, "q_error_pct": 2.1}),
    ("Error: no such vector q_error_pct\nf0_error_pct = 0.4\nq_error_pct = 0\n", {"f0_error_pct": 0.4}),
], ids=["plain", "failed_measure", "no_such_vector", "garbled", "error_in_name", "error_in_name_failed"])
def test_failed_figures_are_dropped(output, expected):
    assert spice.figures_of(output) == expected
