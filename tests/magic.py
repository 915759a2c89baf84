# Magic runner for generator tests

import os
import subprocess

from spice import PDK_ROOT, ROOT

MAGICRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def draw(tmp_path, procedure, arguments, prelude=""):
    """Run one generator in Magic on a cell named trial and return (files written, output).

    prelude is Tcl run after the package is loaded, for wrappers around procedures
    that take no cell name."""
    gds = tmp_path / "trial.gds"
    script = tmp_path / "trial.tcl"
    script.write_text(
        f"lappend auto_path {ROOT / 'lib'}\n"
        "package require nipra\n"
        f"{prelude}\n"
        f"if {{[catch {{nipra::{procedure} trial {arguments}}} message]}} {{\n"
        "    puts \"generator error: $message\"\n"
        "} else {\n"
        "    load trial\n"
        f"    gds write {gds}\n"
        "}\n"
        "quit -noprompt\n")
    print(f"drawing {procedure} {arguments}", flush=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    written = sorted(path.name for path in tmp_path.iterdir() if path.suffix in (".gds", ".mag"))
    return written, result.stdout + result.stderr
