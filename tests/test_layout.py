# Triode string generator in Magic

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
    ("w 1.0 l 2.0 units", "missing value"),
])
def test_refused_sizes(tmp_path, arguments, message):
    written, output = draw(tmp_path, arguments)
    assert not written
    assert "generator error" in output and message in output, output[-2000:]
