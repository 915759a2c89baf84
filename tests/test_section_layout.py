# Section 4 layout as built

import json
import re

import pytest

import magic
from spice import ROOT

SIZING = ROOT / "prototype/sizing.json"
SCRIPT = ROOT / "layout/section4.tcl"
GDS = ROOT / "build/gds/section4.gds"
PORTS = ["INP", "INN", "OUTP", "OUTN", "VC", "IBIAS_P", "IBIAS_N", "VDD", "VSS"]
NETS = ["XP", "YP", "XN", "YN"]
STRINGS = ["ra_p", "rb_p", "ra_n", "rb_n"]

# Read the built section, report the label of each name found in its top cell
# and its instances, and extract the string cell as drawn
READ = """
gds read %(gds)s
load section4
units microns
puts "instances: [cellname list childinst section4]"
foreach name {%(names)s} {
    box values 0 0 0 0
    select clear
    if {[catch {findlabel $name}]} {
        puts "label: $name"
        continue
    }
    lassign [box values] x y
    box values $x $y $x $y
    select area labels
    puts "label: $name [lindex [setlabel text] 0] [lindex [setlabel layer] 0]"
    select clear
}
load section4_string
extract path [pwd]
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o [file join [pwd] section4_string.spice]
quit -noprompt
"""


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Read build/gds/section4.gds in Magic and return (labels by name, instances, string devices, output)."""
    assert GDS.is_file(), f"{GDS} is not built; run make layouts"
    folder = tmp_path_factory.mktemp("section4")
    script = folder / "read.tcl"
    script.write_text(READ % {"gds": magic.tcl_word(GDS), "names": " ".join(PORTS + NETS)})
    output = magic.magic(script, folder)
    labels = {}
    for line in re.findall(r"^label: (.*)$", output, re.M):
        fields = line.split()
        labels[fields[0]] = fields[1:]
    found = re.search(r"^instances: (.*)$", output, re.M)
    instances = found.group(1).split() if found else []
    netlist = folder / "section4_string.spice"
    assert netlist.is_file(), output[-2000:]
    text = re.sub(r"\n\+", " ", netlist.read_text())
    devices = [(m[1], float(m[2]), float(m[3])) for m in
               re.finditer(r"^X\S+ \S+ (\S+) \S+ \S+ sg13_hv_nmos .*?\bw=([0-9.]+)u.*?\bl=([0-9.]+)u", text, re.M)]
    return labels, instances, devices, output


def sizing_string():
    string = json.loads(SIZING.read_text())["string"]
    return string["w_um"], string["l_um"], string["units"]


def test_script_draws_the_sizing_string():
    """The build script draws the strings at the sizing's w, l and units, on one line."""
    found = re.search(r"^nipra::triode_string section4_string w (\S+) l (\S+) units (\S+)$",
                      SCRIPT.read_text(), re.M)
    assert found, "no nipra::triode_string line for section4_string in layout/section4.tcl"
    w, l, units = sizing_string()
    assert (float(found[1]), float(found[2]), int(found[3])) == (pytest.approx(w), pytest.approx(l), units)


def test_strings_are_drawn_at_the_sizing_geometry(built):
    """The four strings are instances of one cell whose gated devices have the sizing's w and l, units of them."""
    labels, instances, devices, output = built
    w, l, units = sizing_string()
    print(f"instances {instances}, string devices {devices}")
    assert set(STRINGS) <= set(instances), output[-2000:]
    gated = [(width, length) for gate, width, length in devices if gate == "VC"]
    assert gated == [(pytest.approx(w), pytest.approx(l))] * units


@pytest.mark.parametrize("name", PORTS + NETS)
def test_labelled_in_the_top_cell(built, name):
    """Every port and XP, YP, XN and YN carry a label of their own on metal in the top cell."""
    labels, instances, devices, output = built
    print(f"{name}: {labels.get(name)}")
    assert name in labels, output[-2000:]
    assert labels[name][:1] == [name], f"{name} is not labelled in the top cell of {GDS}"
    assert re.fullmatch(r"metal[1-7]", labels[name][1]), labels[name]
