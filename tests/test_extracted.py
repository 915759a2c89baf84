# Extracted figures for the sizing

import json
import math
import sys

import pytest

import guard
import spice

sys.path.insert(0, str(spice.ROOT / "prototype"))
import extracted  # noqa: E402
import sizing  # noqa: E402

CASES = spice.ROOT / "tests/cases"
COMMITTED = spice.ROOT / "prototype/extracted.json"
CORNERS = {corner["name"]: corner for corner in sizing.read_corners(spice.ROOT / "signoff/section4.limits.toml")}

# One-pole buffer with a 30 MHz unity-gain frequency and an ideal output
IDEAL_BUFFER = """
.subckt buffer in out fb ibias vdd vss
Egain pole 0 in fb 1e4
Rpole pole 0 1
Eout out 0 node 0 1
Rnode pole node 1k
Cnode node 0 53.0516n
Rbias ibias 0 1meg
.ends
"""


def section_case():
    return extracted.capacitances((CASES / "extracted_section.spice").read_text(), "section case")


def buffer_case():
    return extracted.capacitances((CASES / "extracted_buffer.spice").read_text(), "buffer case")


def test_pieces_join_their_net():
    pairs = section_case()
    print(pairs)
    assert pairs[("VSS", "XP")] == pytest.approx(15e-15)
    assert ("XP", "XP") not in pairs


def test_wiring_by_hand():
    """Each figure summed by hand from the case's capacitors."""
    halves, couplings = extracted.section_wiring(section_case(), buffer_case())
    print(halves, couplings)
    assert halves["p"] == pytest.approx({"x_ff": 15, "y_ff": 20, "out_ff": 10, "x_out_ff": 2})
    assert halves["n"] == pytest.approx({"x_ff": 12, "y_ff": 22, "out_ff": 11, "x_out_ff": 3})
    assert couplings == pytest.approx({"x_ff": 4, "y_ff": 1, "out_ff": 0.5})


@pytest.mark.parametrize("line", ["C9 OUTP VDD", "C9 OUTP VDD forty", "C9 OUTP VDD -4e-14", "C9 OUTP VDD nan"])
def test_garbled_capacitor_fails(line):
    text = (CASES / "extracted_section.spice").read_text().replace("C9 OUTP VDD 40e-15", line)
    with pytest.raises(extracted.ExtractedError):
        extracted.capacitances(text, "garbled")


def test_no_capacitors_fails():
    with pytest.raises(extracted.ExtractedError, match="no capacitors"):
        extracted.capacitances(".subckt buffer IN OUT\n.ends\n", "empty")


def test_missing_node_fails():
    text = "\n".join(line for line in (CASES / "extracted_section.spice").read_text().splitlines()
                     if " YN" not in line and "YN " not in line)
    with pytest.raises(extracted.ExtractedError, match="YN"):
        extracted.section_wiring(extracted.capacitances(text, "no YN"), buffer_case())


def test_missing_netlist_fails(tmp_path):
    result = guard.run([sys.executable, str(spice.ROOT / "prototype/extracted.py"),
                        "--buffer", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.json")],
                       "extracted.py", capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0 and "missing" in result.stderr
    assert not (tmp_path / "out.json").exists()


def test_loop_bandwidth_of_one_pole_buffer(tmp_path):
    """A one-pole buffer of 30 MHz in unity gain reads L = H/(1 - H) = A, which crosses 0 dB at 30 MHz."""
    netlist = tmp_path / "buffer.spice"
    netlist.write_text(IDEAL_BUFFER)
    fu, a0 = extracted.loop_bandwidth(CORNERS["typ_cold"], netlist, tmp_path / "run")
    print(f"one-pole buffer: {fu:.3f} MHz, {a0:.1f} dB")
    assert fu == pytest.approx(30.0, rel=0.01)
    assert a0 == pytest.approx(80.0, abs=0.1)


def test_sizing_reads_couplings_twice(tmp_path):
    """c_x is the mean of the halves' own 15 and 12 fF and twice the 4 fF between them, 21.5 fF."""
    halves, couplings = extracted.section_wiring(section_case(), buffer_case())
    document = {"halves": halves, "couplings": couplings, "buffer": {name: {"fu_mhz": 31.5} for name in CORNERS}}
    path = tmp_path / "extracted.json"
    path.write_text(json.dumps(document))
    wiring, bandwidth = sizing.read_extracted(path, list(CORNERS))
    print(wiring, bandwidth)
    assert wiring["c_x"] == pytest.approx(21.5e-15)
    assert wiring["c_y"] == pytest.approx(23e-15)
    assert wiring["c_out"] == pytest.approx(11.5e-15)
    assert wiring["c_x_out"] == pytest.approx(2.5e-15)
    assert bandwidth["fast_hot"] == pytest.approx(31.5e6)


@pytest.mark.parametrize("change", ["drop_corner", "negative", "zero_bandwidth", "text"])
def test_sizing_refuses_a_bad_table(tmp_path, change):
    halves, couplings = extracted.section_wiring(section_case(), buffer_case())
    document = {"halves": halves, "couplings": couplings, "buffer": {name: {"fu_mhz": 31.5} for name in CORNERS}}
    if change == "drop_corner":
        del document["buffer"]["slow_hot"]
    elif change == "negative":
        document["couplings"]["y_ff"] = -30.0
    elif change == "zero_bandwidth":
        document["buffer"]["typ_hot"]["fu_mhz"] = 0
    path = tmp_path / "extracted.json"
    path.write_text("{ halves" if change == "text" else json.dumps(document))
    with pytest.raises(sizing.SizingError):
        sizing.read_extracted(path, list(CORNERS))


def test_table_is_fresh(tmp_path):
    """The committed table within 2 % of a fresh extraction of the built buffer and section."""
    for cell in ("buffer", "section4"):
        if not (spice.ROOT / f"build/gds/{cell}.gds").is_file():
            pytest.fail(f"build/gds/{cell}.gds is missing; run make layouts first")
    print("extracting the buffer and the section", flush=True)
    out = tmp_path / "extracted.json"
    for command in (["signoff", "extract", "signoff/section4.toml", "buffer", "section4"],
                    [sys.executable, str(spice.ROOT / "prototype/extracted.py"), "--runs", str(tmp_path / "runs"),
                     "--out", str(out)]):
        assert guard.run(command, command[0], cwd=spice.ROOT).returncode == 0, command
    fresh, committed = json.loads(out.read_text()), json.loads(COMMITTED.read_text())

    def leaves(document, prefix=""):
        for key, value in document.items():
            if isinstance(value, dict):
                yield from leaves(value, f"{prefix}{key}.")
            elif isinstance(value, (int, float)):
                yield f"{prefix}{key}", value

    fresh_values = dict(leaves(fresh))
    assert set(fresh_values) == set(dict(leaves(committed)))
    for name, value in leaves(committed):
        print(f"{name}: committed {value}, fresh {fresh_values[name]}")
        assert math.isclose(fresh_values[name], value, rel_tol=0.02, abs_tol=0.05), name
