# Triode string generator in Magic

import os
import subprocess

import pytest

from spice import PDK_ROOT, ROOT

MAGICRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def draw(tmp_path, arguments):
    """Run the generator once in Magic and return (GDS written, output)."""
    gds = tmp_path / "trial.gds"
    script = tmp_path / "trial.tcl"
    script.write_text(
        f"lappend auto_path {ROOT / 'lib'}\n"
        "package require nipra\n"
        f"if {{[catch {{nipra::triode_string trial {arguments}}} message]}} {{\n"
        "    puts \"generator error: $message\"\n"
        "} else {\n"
        "    load trial\n"
        f"    gds write {gds}\n"
        "}\n"
        "quit -noprompt\n")
    print(f"drawing triode_string {arguments}", flush=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    return gds.is_file() and gds.stat().st_size > 0, output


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
