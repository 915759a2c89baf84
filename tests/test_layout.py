# Triode string generator in Magic

import re
import subprocess

import pytest

import magic


def draw(tmp_path, arguments):
    """Run the generator once in Magic and return (GDS written, output)."""
    written, output = magic.draw(tmp_path, "triode_string", arguments)
    gds = tmp_path / "trial.gds"
    return "trial.gds" in written and gds.stat().st_size > 0, output


@pytest.mark.parametrize("arguments", [
    "w 1.0 l 1.0 units 1",
    "w 1.0 l 2.0 units 5",
])
def test_accepted_sizes(tmp_path, arguments):
    written, output = draw(tmp_path, arguments)
    assert written, output[-2000:]
    assert "generator error" not in output


@pytest.mark.parametrize("arguments, message", [
    ("w 0.995 l 2.0 units 5", "bad size"),
    ("w 1.0 l 0.995 units 5", "bad size"),
    ("w 1.0 l 2.0 units 0", "bad size"),
    ("w 1.0 l 2.0 units 2.5", "bad size"),
    ("w abc l 2.0 units 5", "w must be a number"),
    ("w 1.0 l 2.0 units", "name and value pairs"),
    ("w 1.0 l 2.0 widht 5", "unknown option 'widht'"),
])
def test_refused_sizes(tmp_path, arguments, message):
    written, output = draw(tmp_path, arguments)
    assert not written
    assert "generator error" in output and message in output, output[-2000:]


KLAYOUT_GAP = """
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
metal1 = pya.Region(top.begin_shapes_rec(layout.find_layer(8, 0))).merged()
polygons = sorted(metal1.each(), key=lambda polygon: polygon.area(), reverse=True)
ring = pya.Region(polygons[0])
rest = pya.Region()
for polygon in polygons[1:]:
    rest.insert(polygon)
distance = min(edge_pair.distance() for edge_pair in ring.separation_check(rest, 2000)) * layout.dbu
print(f"gap = {distance:.4f}")
"""


def dummy_gap(tmp_path):
    """Least metal1 space from the ring and the dummies' straps to any other metal1, in um."""
    script = tmp_path / "gap.py"
    script.write_text(KLAYOUT_GAP)
    result = subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"gds={tmp_path / 'trial.gds'}"],
                            capture_output=True, text=True, timeout=120)
    match = re.search(r"^gap = ([0-9.]+)$", result.stdout, re.MULTILINE)
    assert match, result.stdout + result.stderr
    return float(match[1])


@pytest.mark.parametrize("arguments, gap", [
    ("w 20.0 l 10.0 units 12", 0.60),
    ("w 1.0 l 2.0 units 5", 0.40),
    ("w 20.0 l 4.3 units 2", 0.40),
    ("w 20.0 l 4.34 units 2", 0.60),
])
def test_dummy_gap_for_wide_straps(tmp_path, arguments, gap):
    """The dummies move out to 0.6 um (M1.f) only where their strap is wider than 5 um."""
    written, output = draw(tmp_path, arguments)
    assert written, output[-2000:]
    measured = dummy_gap(tmp_path)
    print(f"{arguments}: dummy gap {measured:.3f} um")
    assert measured == pytest.approx(gap, abs=1e-3)
