# Guard ring generators in Magic

import pytest

import magic

WRAPPER = """
proc nipra::ring_trial {cellname ring args} {
    nipra::fresh $cellname
    set outer [nipra::$ring {*}$args]
    puts "ring box: $outer"
    save $cellname
}
"""


@pytest.fixture(scope="module")
def batch(request, tmp_path_factory):
    """Draw the rings of every test here in one Magic run."""
    return magic.draw_module(request, tmp_path_factory.mktemp("rings"),
                             lambda test, params: ("ring_trial", f"{params['ring']} {params['arguments']}"), WRAPPER)


def draw(batch, ring, arguments):
    """Look up one ring, drawn in a cell of its own, and return (GDS written, output)."""
    drawn = batch["ring_trial", f"{ring} {arguments}"]
    return drawn.written, drawn.output


def ring_box(output):
    for line in output.splitlines():
        if line.startswith("ring box:"):
            return [float(value) for value in line.split(":", 1)[1].split()]
    return None


@pytest.mark.parametrize("ring, arguments, outer", [
    ("substrate_ring", "0 0 2 2", [-1.5, -1.5, 3.5, 3.5]),
    ("substrate_ring", "1 2 4 3 width 0.32 space 0.21", [0.47, 1.47, 4.53, 3.53]),
    ("substrate_ring", "1 2 4 3 width 0.30 space 0.21 oxide thin", [0.49, 1.49, 4.51, 3.51]),
    ("substrate_ring", "0 0 2 2 oxide thin", [-1.5, -1.5, 3.5, 3.5]),
    ("nwell_ring", "0 0 2 2", [-1.5, -1.5, 3.5, 3.5]),
    ("nwell_ring", "0 0 2 2 width 0.32 space 0.21 well 0.62", [-0.53, -0.53, 2.53, 2.53]),
    ("nwell_ring", "-3 -3 3 3 width 1.0 well 2.0", [-5.0, -5.0, 5.0, 5.0]),
])
def test_accepted_boxes(batch, ring, arguments, outer):
    written, output = draw(batch, ring, arguments)
    assert written, output[-2000:]
    assert "generator error" not in output
    box = ring_box(output)
    print(f"{ring} {arguments}: outer box {box}")
    assert box == pytest.approx(outer, abs=1e-6)


REFUSED_BOTH = [
    ("abc 0 2 2", "xlo must be a number"),
    ("0 0 2 y", "yhi must be a number"),
    ("0 0 2 2 width wide", "width must be a number"),
    ("0 0 2 2 space {}", "space must be a number"),
    ("0 0 0 2", "empty box"),
    ("0 3 2 2", "empty box"),
    ("0 0 2 2 width 0.315", "below 0.32 um"),
    ("0 0 2 2 space 0.205", "below the 0.21 um"),
]


@pytest.mark.parametrize("ring", ["substrate_ring", "nwell_ring"])
@pytest.mark.parametrize("arguments, message", REFUSED_BOTH)
def test_refused_boxes(batch, ring, arguments, message):
    written, output = draw(batch, ring, arguments)
    assert not written
    assert "generator error" in output and f"{ring}: " in output and message in output, output[-2000:]


@pytest.mark.parametrize("ring, arguments, message", [
    ("nwell_ring", "0 0 2 2 well 0.615", "well must be a number of at least 0.62"),
    ("nwell_ring", "0 0 2 2 well deep", "well must be a number of at least 0.62"),
    ("substrate_ring", "0 0 2 2 oxide medium", "oxide must be thick or thin"),
    ("substrate_ring", "0 0 2 2 width 0.295 oxide thin", "below 0.30 um"),
])
def test_refused_options(batch, ring, arguments, message):
    written, output = draw(batch, ring, arguments)
    assert not written
    assert "generator error" in output and message in output, output[-2000:]


@pytest.mark.parametrize("ring, arguments", [
    ("substrate_ring", "0 0 2 2 widht 0.30"),
    ("nwell_ring", "0 0 2 2 oxide thin"),
    ("substrate_ring", "0 0 2 2 width"),
])
def test_unknown_option_refused(batch, ring, arguments):
    written, output = draw(batch, ring, arguments)
    assert not written and "generator error" in output, output[-2000:]
    assert "unknown option" in output or "pairs" in output, output[-2000:]
