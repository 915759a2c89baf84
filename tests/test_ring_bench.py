# Ring body-tie bench against hand values and a nodal solution

import re
import sys

import numpy
import pytest

import guard
import spice

SCRIPT = spice.ROOT / "xschem/ring_tb.py"
CASE = spice.ROOT / "tests/cases/ring_body.spice"
EXTRACTED = spice.ROOT / "build/extracted"


def run(tmp_path, cell, netlist, header=None):
    """Run the bench script and return (exit code, output, body_ohm or None)."""
    if header is None:
        header = tmp_path / "header.spice"
        header.write_text("* typical models\n.lib cornerMOShv.lib mos_tt\n")
    print(f"running ring_tb.py {cell} on {netlist}", flush=True)
    result = guard.run([sys.executable, str(SCRIPT), cell, "--netlist", str(netlist),
                        "--header", str(header), "--dir", str(tmp_path / "run")],
                       f"ring_tb.py on {netlist}", capture_output=True, text=True)
    output = result.stdout + result.stderr
    match = re.search(r"^body_ohm = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)
    return result.returncode, output, float(match[1]) if match else None


def extract(cell):
    """Draw the ring cells and extract one with signoff, as the sign-off run does."""
    print(f"drawing the layouts and extracting {cell}", flush=True)
    for command in (["make", "-s", "layouts", "netlists"], ["signoff", "extract", "signoff/primitives.toml", cell]):
        result = guard.run(command, " ".join(command), cwd=spice.ROOT, capture_output=True, text=True)
        assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path


def value_of(text):
    """A SPICE value with an optional m, k or meg suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|m|k)?", text.lower())
    return float(match[1]) * {None: 1, "m": 1e-3, "k": 1e3, "meg": 1e6}[match[2]]


def nodal_resistance(path, cell):
    """Solve the cell's resistors for the resistance from the body node to the tie port."""
    text = path.read_text()
    body = tie = None
    resistors = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == cell:
            inside, tie = True, fields[-1]
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside and fields[0][0] in "Xx":
            body = fields[4]
        elif inside and fields[0][0] in "Rr":
            resistors.append((fields[1], fields[2], value_of(fields[3])))
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - {tie, "0"})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += 1 / value
                if other in index:
                    conductance[index[node], index[other]] -= 1 / value
    # Keep only the nodes tied to the port, because the substrate pieces float
    current = numpy.zeros(len(nodes))
    current[index[body]] = 1.0
    reached = {tie}
    while True:
        more = {b for a, b, _ in resistors if a in reached} | {a for a, b, _ in resistors if b in reached}
        if more <= reached:
            break
        reached |= more
    keep = [index[node] for node in nodes if node in reached]
    voltage = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current[keep])
    return voltage[keep.index(index[body])]


def test_hand_case(tmp_path):
    code, output, value = run(tmp_path, "substrate_ring_trial", CASE)
    assert code == 0, output[-2000:]
    print(f"hand case: bench {value:.4f} Ohm, hand 20 Ohm")
    assert value == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("cell", ["nwell_ring_medium", "substrate_ring_large"])
def test_extracted_against_nodal_solution(tmp_path, cell):
    """The bench's figure equals a nodal solution of the same extracted resistors."""
    path = extract(cell)
    code, output, value = run(tmp_path, cell, path)
    assert code == 0, output[-2000:]
    solved = nodal_resistance(path, cell)
    print(f"{cell}: bench {value:.5g} Ohm, nodal solution {solved:.5g} Ohm")
    assert value == pytest.approx(solved, rel=1e-3)


def test_body_on_port_reads_zero(tmp_path):
    netlist = tmp_path / "tied.spice"
    netlist.write_text(".subckt tied D G S NW\nX0 D G S NW sg13_hv_pmos w=1u l=0.5u ng=1 m=1\n.ends\n")
    code, output, value = run(tmp_path, "tied", netlist)
    assert code == 0, output[-2000:]
    assert value == 0.0


def test_missing_netlist_fails(tmp_path):
    code, output, value = run(tmp_path, "substrate_ring_trial", tmp_path / "absent.spice")
    assert code != 0 and value is None
    assert "missing" in output


def test_missing_header_fails(tmp_path):
    code, output, value = run(tmp_path, "substrate_ring_trial", CASE, header=tmp_path / "absent.spice")
    assert code != 0 and value is None


@pytest.mark.parametrize("netlist, message", [
    ("* no cell here\n", "no complete .subckt"),
    (".subckt substrate_ring_trial D G S VSS\nX0 D G S body sg13_hv_nmos w=1u l=0.5u\n", "no complete .subckt"),
    (".subckt substrate_ring_trial D G S VDD\nX0 D G S body sg13_hv_nmos w=1u l=0.5u\n.ends\n", "not a ring port"),
    (".subckt substrate_ring_trial D G S VSS\nR1 VSS body 10\n.ends\n", "found 0"),
    (".subckt substrate_ring_trial D G S VSS\nX0 D G S body sg13_hv_nmos w=1u\nX1 D G S body sg13_hv_nmos w=1u\n.ends\n",
     "found 2"),
    (".subckt substrate_ring_trial D G S VSS\nX0 D G sg13_hv_nmos\n.ends\n", "cut short"),
    (".subckt substrate_ring_trial D G S VSS\nX0 D G S body sg13_hv_nmos w=1u l=0.5u\nRw0 VSS body abc\n.ends\n",
     "ngspice failed"),
])
def test_garbled_netlist_fails(tmp_path, netlist, message):
    path = tmp_path / "garbled.spice"
    path.write_text(netlist)
    code, output, value = run(tmp_path, "substrate_ring_trial", path)
    assert code != 0 and value is None, output[-2000:]
    assert message in output, output[-2000:]
